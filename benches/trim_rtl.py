import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from queltra.engine import ENGINE, MACRO, EngineError, icarus

BENCH = ROOT / "benches/trim_rtl.sv"
FIGURES = ("failures", "unknown_outputs")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/trim_rtl")
    try:
        output = icarus([BENCH, MACRO, ENGINE], "trim_rtl", folder)
    except (OSError, EngineError) as error:
        sys.exit(f"trim_rtl: {error}")

    # both counts are printed last, so a bench that stopped early has neither
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            print(output, file=sys.stderr)
            sys.exit(f"trim_rtl: {len(found)} lines of {name} in the bench's output")
        figures[name] = int(found[0])

    cases = [line for line in output.splitlines() if line.startswith(("case ", "FAIL", "UNKNOWN"))]
    print("\n".join(cases), file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
