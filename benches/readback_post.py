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

    print(f"errors = {result.errors}")
    print(f"reads_measured = {result.reads_measured}")
    print(f"reads_expected = {result.reads_expected}")
    if result.read_access_ns is not None:
        print(f"read_access_ns = {result.read_access_ns:.4f}")

    missing = result.first_unmeasured
    if missing is not None:
        bits = " ".join(f"q{bit}" for bit in missing.untimed)
        sys.exit(f"readback: read {missing.number} (clock edge {missing.edge_ns:g} ns, "
                 f"expected {missing.expected:#06x}) not measured, no crossing on {bits}")
    if result.read_access_ns is None:
        sys.exit("readback: no bit was timed")


if __name__ == "__main__":
    main()
