import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from queltra import energy
from queltra.readback import measure, read_sequence, read_waveform
from queltra.run import folder, newton_iterations, supply


def main():
    run = folder()
    vdd = supply()

    # a macro that stops reading draws less, so no energy is printed unless every read is right
    try:
        accesses = read_sequence(run / "sequence.txt")
        readback = measure(read_waveform(run / "readback.txt"), accesses, vdd)
        supplies = energy.read_supplies(run / "supplies.txt")
        iterations = newton_iterations(run / "run.log")
    except (OSError, ValueError) as error:
        sys.exit(f"energy: {error}")
    print(f"newton_iterations = {iterations}")
    print(f"errors = {readback.errors}")
    if readback.errors:
        sys.exit(f"energy: {readback.errors} wrong bits in the reads, so no energy is printed")

    try:
        lines = energy.figures(supplies, vdd, accesses)
    except ValueError as error:
        sys.exit(f"energy: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
