import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from queltra import blocks, model

CELL_SEEDS = range(1, 9)
OFFSET_SEEDS = range(1, 7)
WRITE_SEED = 1
NOTE = ("note: noise_mv is an estimate from .noise of the latch nodes while they track the bitlines; ngspice "
        "has no periodic noise analysis and its devices are silent in transient, so the latch's own noise "
        "while it decides is not in it")


def fit_error_pct(predicted, column):
    """Largest error of the model's split against the nominal run, at each code that was run."""
    worst = 0.0
    for code, splits in column.split_mv.items():
        for value, measured in splits.items():
            worst = max(worst, abs(predicted.split_mv(code, value) - measured) / measured * 100)
    return worst


def main():
    try:
        setup = blocks.Setup.from_environment()
        column, predicted = blocks.build_model(setup, CELL_SEEDS, OFFSET_SEEDS)
        writes = blocks.write_samples(setup, WRITE_SEED)
        error = fit_error_pct(predicted, column)
        p_write = model.write_failure(writes.margins_ns, writes.unfinished)
    except (OSError, blocks.BlockError, model.ModelError) as failure:
        sys.exit(f"model: {failure}")

    print(NOTE, file=sys.stderr)
    print(f"sae_replica_ns = {predicted.timer.replica_ns:.5f}")
    print(f"sae_step_ps = {predicted.timer.step_ns * 1e3:.3f}")
    for value in model.VALUES:
        line = predicted.columns[value].nominal
        print(f"rate_{value}_mv_per_ns = {line.rate_mv_per_ns:.1f}")
        print(f"start_{value}_ns = {line.start_ns:.5f}")
    print(f"fit_error_pct = {error:.3f}")
    print(f"offset_sigma_mv = {predicted.offset_sigma_mv:.3f}")
    print(f"noise_mv = {predicted.noise_mv:.4f}")

    for code in model.CODES:
        worst = predicted.worst(code)
        split = min(predicted.split_mv(code, value) for value in model.VALUES)
        print(f"split_code{code}_mv = {split:.2f}")
        print(f"split_sigma_code{code}_mv = {predicted.split_sigma_mv(code, worst):.3f}")
        print(f"p_read_code{code} = {predicted.read_failure(code):.4e}")

    print(f"write_pulse_ns = {writes.pulse_ns:.4f}")
    print(f"write0_unfinished = {writes.unfinished}")
    if len(writes.margins_ns) >= 2:
        print(f"write0_margin_min_ns = {min(writes.margins_ns):.4f}")
        print(f"write0_margin_sigmas = {model.write_margin_sigmas(writes.margins_ns):.1f}")
    # past about 38 sigma the probability is below the smallest double and would print as a bare zero
    if p_write > 0:
        print(f"p_write = {p_write:.4e}")
    else:
        print("note: p_write is below 1e-308, see write0_margin_sigmas", file=sys.stderr)


if __name__ == "__main__":
    main()
