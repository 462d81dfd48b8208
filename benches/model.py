import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from queltra import blocks, engine, model

CELL_SEEDS = range(1, 1 + model.LEAST_SAMPLES)
OFFSET_SEEDS = range(1, 1 + model.LEAST_SAMPLES)
WRITE_SEED = 1
SEARCH_SEED = 1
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
        found = engine.search(predicted.bit_failures(), SEARCH_SEED, setup.folder / "search")
    except (OSError, ValueError, blocks.BlockError, model.ModelError, engine.EngineError) as failure:
        sys.exit(f"model: {failure}")

    print(NOTE, file=sys.stderr)
    print(f"sae_replica_ns = {predicted.timer.replica_ns:.5f}")
    print(f"sae_step_ps = {predicted.timer.step_ns * 1e3:.3f}")
    for code, sigma in sorted(predicted.timer.sigma_ns.items()):
        print(f"sae_sigma_code{code}_ps = {sigma * 1e3:.3f}")
    for value in model.VALUES:
        print(f"lead_{value}_ns = {predicted.columns[value].lead_ns:.5f}")
    print(f"fit_error_pct = {error:.3f}")
    print(f"offset_sigma_mv = {predicted.offset_sigma_mv:.3f}")
    print(f"noise_mv = {predicted.noise_mv:.4f}")
    print(f"needed_z = {model.needed_z():.3f}")

    # past the z that a 1e-12 read needs, the Gaussian tail of 30 samples says only that it is smaller
    for code in model.CODES:
        worst = predicted.worst(code)
        print(f"split_code{code}_mv = {min(predicted.split_mv(code, value) for value in model.VALUES):.2f}")
        print(f"latch_split_code{code}_mv = {predicted.latch_split_mv(code, worst):.2f}")
        print(f"sigma_code{code}_mv = {predicted.sigma_mv(code, worst):.3f}")
        print(f"z_code{code} = {predicted.z(code, worst):.3f}")
        print(f"needed_split_code{code}_mv = {predicted.needed_split_mv(code, worst):.2f}")
        if predicted.beyond_bound(code):
            print(f"p_read_code{code}: below {model.TARGET_READ_FAILURE:g}, z beyond {model.needed_z():.2f}",
                  file=sys.stderr)
        else:
            print(f"p_read_code{code} = {predicted.read_failure(code):.4e}")

    kept = found.code
    print(f"search: {found.outcome}, wrong bits at each code tried {list(found.errors)}", file=sys.stderr)
    print(f"trim_code = {kept}")
    print(f"split_kept_mv = {min(predicted.split_mv(kept, value) for value in model.VALUES):.2f}")
    print(f"z_kept = {predicted.z(kept, predicted.worst(kept)):.3f}")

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
