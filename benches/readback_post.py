import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from queltra.readback import measure_run
from queltra.run import folder, newton_iterations, supply


def main():
    run = folder()
    vdd = supply()

    try:
        result = measure_run(run, vdd)
        iterations = newton_iterations(run / "run.log")
    except (OSError, ValueError) as error:
        sys.exit(f"readback: {error}")
    print(f"newton_iterations = {iterations}")

    lines, failure = result.figures()
    print("\n".join(lines))
    if failure:
        sys.exit(f"readback: {failure}")


if __name__ == "__main__":
    main()
