import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from queltra.run import folder
from queltra.snm import read_snm_files


def main():
    run = folder()

    # curve A forces Q, so the low lobe is the cell holding 0
    try:
        holding_0, holding_1 = read_snm_files(run / "snm_a.txt", run / "snm_b.txt")
    except (OSError, ValueError) as error:
        sys.exit(f"read snm: {error}")

    print(f"read_snm_q0_mv = {holding_0 * 1e3:.2f}")
    print(f"read_snm_q1_mv = {holding_1 * 1e3:.2f}")
    print(f"read_snm_mv = {min(holding_0, holding_1) * 1e3:.2f}")


if __name__ == "__main__":
    main()
