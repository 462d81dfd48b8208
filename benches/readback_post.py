import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from queltra.readback import measure_run


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        sys.exit("SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.exit(f"SIGNOFF_VDD is not a supply: {os.environ.get('SIGNOFF_VDD')!r}")

    try:
        result = measure_run(run, vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"readback: {error}")

    lines, failure = result.figures()
    print("\n".join(lines))
    if failure:
        sys.exit(f"readback: {failure}")


if __name__ == "__main__":
    main()
