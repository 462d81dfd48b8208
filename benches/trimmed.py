import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from queltra import blocks, engine, model, pattern
from queltra.readback import measure_run
from queltra.run import newton_iterations
from queltra.waveform import (measure_pulses, measure_read_lags, measure_splits, probe_names, read_probes,
                              read_read_wordlines, read_wordline_names, shortest_pulse, smallest_split)

CELL_SEEDS = range(1, 1 + model.LEAST_SAMPLES)
OFFSET_SEEDS = range(1, 1 + model.LEAST_SAMPLES)
SEARCH_SEED = 1
CELLS = ["queltra_bitcell", "queltra_rowdrv", "queltra_precharge", "queltra_sense", "queltra_repcell",
         "queltra_timer", "queltra_array"]
FAILURE = re.compile(r"error|timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE)
PROBES = "probes.txt"
READ_WORDLINES = "read_wordlines.txt"
NOTE = ("note: the model's noise term is an estimate from .noise, because ngspice devices are silent in "
        "transient")


class BenchError(Exception):
    pass


def check_inputs(netlist, stimulus, sequence):
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))
    missing = [cell for cell in CELLS if cell not in {name.lower() for name in defined}]
    if missing:
        raise BenchError(f"{netlist}: no subcircuit {', '.join(missing)}")

    # a stimulus older than the pattern would drive another sequence than the one measured
    if not stimulus.is_file():
        raise BenchError(f"{stimulus} is missing, run make stimulus")
    written = set(stimulus.read_text().splitlines())
    lines, stop_ns = pattern.stimulus(pattern.SEQUENCES[sequence]())
    if f".param stop_ns={stop_ns:g}" not in written or not set(lines) <= written:
        raise BenchError(f"{stimulus} does not match the {sequence} sequence, run make stimulus")


def deck(header, netlist, stimulus, kit, sequence, code):
    stdcells = kit / blocks.STDCELLS
    clock_and_q = " ".join(["v(clk)"] + [f"v(q{bit})" for bit in range(pattern.BITS)])
    probes = " ".join(probe_names())
    read_wordlines = " ".join(read_wordline_names())
    bits = " ".join(f"trim{bit}={(code >> bit) & 1}" for bit in range(3))
    return f"""trimmed: whole macro at code {code}, {sequence} sequence at {pattern.PERIOD_NS:g} ns
.include {header}
.include {netlist}
.include {ROOT / 'spice/queltra.spice'}
.include {stdcells}
.include {stimulus}
.include {ROOT / 'benches/macro.inc'}

.param {bits}
.csparam stop={{stop_ns*1e-9}}
.option acct xmu=0.4

.save {clock_and_q}
.save {probes}
.save {read_wordlines}

.control
set wr_singlescale
set wr_vecnames
tran 0.1n $&stop
rusage all
wrdata readback.txt {clock_and_q}
wrdata {PROBES} {probes}
wrdata {READ_WORDLINES} {read_wordlines}
.endc
.end
"""


def simulate(run):
    log = run / "ngspice.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=output, stderr=subprocess.STDOUT)
    if status.returncode != 0:
        raise BenchError(f"ngspice exited with {status.returncode}, see {log}")
    # a warning of a singular matrix at the operating point is resolved by gmin stepping, so only
    # lines that are not warnings count
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if FAILURE.search(line) and not line.lstrip().lower().startswith("warning")]
    if failures:
        raise BenchError(f"ngspice: {failures[0]} (and {len(failures) - 1} more lines), see {log}")
    for name in ("readback.txt", PROBES, READ_WORDLINES):
        if not (run / name).is_file():
            raise BenchError(f"ngspice wrote no {name}, see {log}")


def trim_search(setup):
    """The model from block runs at this corner, and the engine's search against it in Icarus."""
    _, predicted = blocks.build_model(setup, CELL_SEEDS, OFFSET_SEEDS)

    probabilities = predicted.bit_failures()
    found = engine.search(probabilities, SEARCH_SEED, setup.folder / "search")
    return predicted, probabilities, found


def mean_splits(splits, accesses):
    """Mean split at SAE over every bit read, for each value that the bit must return."""
    values = {name: [] for name in model.VALUES}
    for split in splits:
        data = accesses[split.access].data
        for column, value in enumerate(split.splits_mv):
            values["one" if (data >> column) & 1 else "zero"].append(value)
    return {name: sum(found) / len(found) for name, found in values.items() if found}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sequence", default="march", choices=sorted(pattern.SEQUENCES),
                        help=argparse.SUPPRESS)
    sequence = parser.parse_args().sequence

    try:
        setup = blocks.Setup.from_environment()
        run = setup.folder
        stimulus = ROOT / "build/stimulus" / f"{sequence}.inc"
        check_inputs(setup.netlist, stimulus, sequence)

        predicted, probabilities, found = trim_search(setup)
        print(NOTE, file=sys.stderr)
        for code, probability in enumerate(probabilities):
            print(f"p_bit_code{code} = {probability:.4e}")
            print(f"z_code{code} = {predicted.z(code, predicted.worst(code)):.3f}")
        print(f"search: outcome {found.outcome}, wrong bits at each code tried {list(found.errors)}",
              file=sys.stderr)
        if found.outcome == "rejected":
            raise BenchError("no code read back clean in the search, so the part is rejected")
        code = found.code
        print(f"trim_code = {code}")

        for stale in ("readback.txt", PROBES, READ_WORDLINES, "ngspice.log"):
            (run / stale).unlink(missing_ok=True)
        (run / "sequence.txt").write_text(sequence + "\n")
        (run / "header.spice").write_text(setup.header)
        (run / "deck.sp").write_text(deck(run / "header.spice", setup.netlist, stimulus, setup.kit, sequence, code))
        simulate(run)
    except (OSError, BenchError, blocks.BlockError, model.ModelError, engine.EngineError, ValueError) as error:
        sys.exit(f"trimmed: {error}")

    vdd = setup.vdd
    accesses = pattern.SEQUENCES[sequence]()
    failures = []

    # each figure stands alone, so one failed measurement leaves the others printed
    try:
        print(f"newton_iterations = {newton_iterations(run / 'ngspice.log')}")
    except (OSError, ValueError) as error:
        failures.append(f"iterations: {error}")

    correct = False
    try:
        readback = measure_run(run, vdd)
        lines, failure = readback.figures()
        print("\n".join(lines))
        if failure:
            failures.append(failure)
        correct = readback.errors == 0
    except (OSError, ValueError) as error:
        failures.append(f"read back: {error}")

    try:
        probes = read_probes(run / PROBES)
    except (OSError, ValueError) as error:
        failures.append(f"probes: {error}")
        probes = None

    if probes is not None and correct:
        try:
            splits = measure_splits(probes, accesses, vdd)
            split, access, column = smallest_split(splits)
            print(f"split_mv = {split:.2f}")
            print(f"smallest split at access {access}, column {column}", file=sys.stderr)

            # the model's split at SAE against the mean over every bit of that value, the larger error
            measured = mean_splits(splits, accesses)
            errors = {name: abs(predicted.split_mv(code, name) - value) / value * 100
                      for name, value in measured.items()}
            for name, value in measured.items():
                print(f"split_{name}_mean_mv = {value:.2f}")
                print(f"model_split_{name}_mv = {predicted.split_mv(code, name):.2f}")
            print(f"model_split_error_pct = {max(errors.values()):.3f}")
        except (ValueError, model.ModelError) as error:
            failures.append(f"split: {error}")

    # the '0' reads through RWL, so the model times it from RWL; the macro's lag is printed beside the
    # column run's, because a different lag moves the '0' split
    if probes is not None:
        try:
            lags = measure_read_lags(probes, *read_read_wordlines(run / READ_WORDLINES), accesses, vdd)
            print(f"rwl_lag_ns = {sum(lags) / len(lags):.4f}")
            print(f"model_rwl_lag_ns = {predicted.columns['zero'].lead_ns:.4f}")
            print(f"rwl lag from {min(lags):.4f} to {max(lags):.4f} ns over {len(lags)} reads", file=sys.stderr)
        except (OSError, ValueError) as error:
            failures.append(f"read wordlines: {error}")

    if probes is not None:
        try:
            pulse = shortest_pulse(measure_pulses(probes, accesses, vdd))
            print(f"write_pulse_ns = {pulse.width_ns:.4f}")
            print(f"shortest write pulse at access {pulse.access}, wl{pulse.address}", file=sys.stderr)
        except ValueError as error:
            failures.append(f"write pulse: {error}")

    if failures:
        sys.exit("trimmed: " + "\ntrimmed: ".join(failures))


if __name__ == "__main__":
    main()
