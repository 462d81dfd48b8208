import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from queltra import blocks, engine, model

TESTER = (1.2, 25)
ENDS = {"low_cold": (1.08, -40), "low_hot": (1.08, 125), "high_cold": (1.32, -40), "high_hot": (1.32, 125)}
CELL_SEEDS = range(1, 1 + model.LEAST_SAMPLES)
OFFSET_SEEDS = range(1, 1 + model.LEAST_SAMPLES)
SEARCH_SEED = 1


def main():
    try:
        setup = blocks.Setup.from_environment()

        # the tester's search at 1.2 V and 25 C, on this corner's process and passives
        tester = setup.at(*TESTER)
        _, predicted = blocks.build_model(tester, CELL_SEEDS, OFFSET_SEEDS)
        probabilities = predicted.bit_failures()
        found = engine.search(probabilities, SEARCH_SEED, setup.folder / "search")
        if found.outcome == "rejected":
            raise blocks.BlockError("no code passed the search at 1.2 V and 25 C, so the tester rejects the part")

        reads = {name: blocks.column_read(setup.at(*end), found.code) for name, end in ENDS.items()}
    except (OSError, ValueError, blocks.BlockError, model.ModelError, engine.EngineError) as failure:
        sys.exit(f"replay: {failure}")

    print(f"search: {found.outcome}, wrong bits at each code tried {list(found.errors)}", file=sys.stderr)
    print(f"replay_code = {found.code}")
    for name, read in reads.items():
        print(f"split_{name}_mv = {read.split_mv:.2f}")
        print(f"errors_{name} = {read.errors}")
    print(f"split_mv = {min(read.split_mv for read in reads.values()):.2f}")
    print(f"errors = {sum(read.errors for read in reads.values())}")


if __name__ == "__main__":
    main()
