import os
import re
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from queltra import model
from queltra.wrdata import increasing, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT = "ihp-sg13g2"
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COLUMN_LEVELS = ("spice/queltra_column.spice", "spice/queltra_replica.spice", "spice/queltra_decoder.spice")
LATCH_PROBES = ("xcolumnone.xsense.sl", "xcolumnone.xsense.sr", "xcolumnzero.xsense.sl", "xcolumnzero.xsense.sr")
COLUMN_PROBES = ("wl", "rwl", "sae", "blone", "blbone", "blzero", "blbzero", "qone", "qzero") + LATCH_PROBES
LAST_CODE = 7
WINDOW_POINTS = 91
WINDOW_MARGIN_STEPS = 0.6
SENSE_SPREAD_NS = 0.04
SPREAD_CODE = 1
SAMPLE_MARGIN_NS = 0.1
READ_NS = 3.2
WRITE_CELLS = 8

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"error|timestep too small|simulation\(s\) aborted|singular matrix", re.IGNORECASE)
LIBRARY = re.compile(r"^(\s*\.lib\s+)(\S+)(\s+)(\w+)(\s*)$", re.IGNORECASE)
SEED = re.compile(r"^(\s*\.option\b.*?\bseed\s*=\s*)\d+", re.IGNORECASE | re.MULTILINE)
TEMPERATURE = re.compile(r"^[ \t]*\.temp[ \t]+\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
SUPPLY = re.compile(r"^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", re.IGNORECASE | re.MULTILINE)
MISMATCH = "_mismatch"


class BlockError(RuntimeError):
    pass


# headers

def nominal_header(text):
    """The header with every library section back at its nominal devices."""
    lines = []
    for line in text.splitlines():
        match = LIBRARY.match(line)
        if match and match.group(4).lower().endswith(MISMATCH):
            line = match.expand(r"\g<1>\g<2>\g<3>") + match.group(4)[:-len(MISMATCH)]
        lines.append(line)
    return "\n".join(lines) + "\n"


def _sections(library):
    try:
        text = Path(library).read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"header: cannot read {library}: {error}")
    return {name.lower() for name in re.findall(r"^\s*\.lib\s+(\w+)\s*$", text, re.IGNORECASE | re.MULTILINE)}


def mismatch_header(text, seed):
    """The header with mismatch on every library that has it, drawn from seed."""
    if not SEED.search(text):
        raise BlockError("header: no .option seed to draw mismatch from")
    text = SEED.sub(lambda match: f"{match.group(1)}{int(seed)}", text, count=1)

    lines, mos = [], False
    for line in text.splitlines():
        match = LIBRARY.match(line)
        if match and not match.group(4).lower().endswith(MISMATCH):
            section = match.group(4) + MISMATCH
            if section.lower() in _sections(match.group(2)):
                line = match.expand(r"\g<1>\g<2>\g<3>") + section
                mos = mos or "cornermoslv" in match.group(2).lower()
        elif match:
            mos = mos or "cornermoslv" in match.group(2).lower()
        lines.append(line)
    if not mos:
        raise BlockError("header: no sg13_lv MOS library with a mismatch section")
    return "\n".join(lines) + "\n"


def header_at(text, vdd, temp):
    """The header at another supply and temperature, with the corner's process and passives."""
    if not TEMPERATURE.search(text):
        raise BlockError("header: no .temp line")
    if not SUPPLY.search(text):
        raise BlockError("header: no .param vdd line")
    text = TEMPERATURE.sub(f".temp {temp:g}", text, count=1)
    return SUPPLY.sub(f".param vdd={vdd:g}", text, count=1)


@dataclass(frozen=True)
class Setup:
    header: str  # text of the corner's header, nominal devices
    netlist: Path
    folder: Path
    vdd: float
    kit: Path
    label: str = ""  # names the runs of a setup moved to another supply and temperature

    @classmethod
    def from_environment(cls):
        values = {}
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
            if not os.environ.get(name):
                raise BlockError(f"{name} is not set")
            values[name] = os.environ[name]
        try:
            vdd = float(values["SIGNOFF_VDD"])
        except ValueError:
            raise BlockError(f"SIGNOFF_VDD is not a supply: {values['SIGNOFF_VDD']!r}")
        kit = Path(values["PDK_ROOT"]) / KIT
        if not kit.is_dir():
            raise BlockError(f"PDK_ROOT holds no {KIT}")
        header = Path(values["SIGNOFF_HEADER"]).read_text()
        if not SUPPLY.search(header):
            raise BlockError(f"{values['SIGNOFF_HEADER']}: no .param vdd")
        return cls(header=nominal_header(header), netlist=Path(values["SIGNOFF_NETLIST"]).resolve(),
                   folder=Path(values["SIGNOFF_DIR"]).resolve(), vdd=vdd, kit=kit)

    def at(self, vdd, temp):
        return replace(self, header=header_at(self.header, vdd, temp), vdd=float(vdd), label=f"_{vdd:g}v_{temp:g}c")


# running ngspice

def _reuse(deck):
    """A bench deck's circuit and control, without its title and its own copies of cells."""
    path = BENCHES / deck
    lines = []
    for line in path.read_text().splitlines()[1:]:
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip()
            if "build/netlist/" in target or target == "sg13g2_stdcell.spice":
                continue
            line = f".include {(path.parent / target).resolve()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def _simulate(setup, name, title, body, header=None):
    """Run one deck in its own folder under the bench's, and return the folder and what ngspice printed."""
    name += setup.label
    run = setup.folder / name
    run.mkdir(parents=True, exist_ok=True)
    for stale in run.iterdir():
        if stale.is_file():
            stale.unlink()
    (run / "header.spice").write_text(header or setup.header)
    deck = "\n".join([title, ".include header.spice", f".include {setup.netlist}",
                      f".include {setup.kit / STDCELLS}", body])
    (run / "deck.sp").write_text(deck)

    with open(run / "ngspice.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=output, stderr=subprocess.STDOUT)
    log = (run / "ngspice.log").read_text(errors="replace")
    if status.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {status.returncode}, see {run / 'ngspice.log'}")
    # a singular matrix at the operating point is a warning that gmin stepping resolves
    failures = [line.strip() for line in log.splitlines()
                if FAILURE.search(line) and not line.lstrip().lower().startswith("warning")]
    if failures:
        raise BlockError(f"{name}: ngspice: {failures[0]}, see {run / 'ngspice.log'}")
    return run, log


def figures(log, names, where):
    """Figures printed as 'name = number', every one of names required."""
    printed = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match.group(1).lower()] = match.group(2)
    missing = [name for name in names if name not in printed]
    if missing:
        raise BlockError(f"{where}: ngspice printed no {', '.join(missing)}")

    found = {}
    for name, text in printed.items():
        try:
            found[name] = float(text)
        except ValueError:
            if name in names:
                raise BlockError(f"{where}: {name} = {text!r} is not a number")
            continue
        if name in names and not np.isfinite(found[name]):
            raise BlockError(f"{where}: {name} = {text} is not finite")
    return found


# column, replica and timer

def _crossing(time, values, level, after=None):
    """First time that values rise through level, after a given time, or None."""
    above = values > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if after is not None:
        rising = rising[time[rising + 1] > after]
    if rising.size == 0:
        return None
    index = rising[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


@dataclass(frozen=True)
class Trace:
    """One column read: times in ns from WL's half swing, splits in mV signed by the value read.

    split_mv holds the bitline splits and latch_mv the splits at the sense latch's inputs.
    """

    wordline_ns: float  # from the start of the run
    lead_ns: dict  # 'one': 0, 'zero': RWL's half swing after WL's
    sense_ns: float  # None when SAE never rose
    rise_ns: float  # SAE's 10 % point to its half swing, None when SAE never rose
    time_ns: np.ndarray
    split_mv: dict  # 'one' and 'zero'
    latch_mv: dict
    q_one: float  # outputs at the end of the run, in volts
    q_zero: float

    def split_at(self, time_ns):
        if not self.time_ns[0] <= time_ns <= self.time_ns[-1]:
            raise BlockError(f"column: {time_ns:.4f} ns lies outside the run")
        return {value: float(np.interp(time_ns, self.time_ns, split)) for value, split in self.split_mv.items()}

    def points(self, grid_ns, splits, leads_ns):
        """Each value's split over a window given from WL, with its times from that value's own wordline.

        leads_ns place the window on each value's wordline: the nominal run's, so that every
        sample's window is the same stretch of the read.
        """
        points = {}
        for value, split in splits.items():
            window = grid_ns - leads_ns[value]
            points[value] = (window, np.interp(window, self.time_ns - self.lead_ns[value], split))
        return points


def read_trace(path, vdd):
    """The trace of a column run written by wrdata with wr_singlescale and wr_vecnames."""
    expected = ["time"] + [f"v({net})" for net in COLUMN_PROBES]
    if not Path(path).is_file():
        raise BlockError(f"{path}: ngspice wrote no trace")
    header, data = read_table(path, BlockError)
    if header is None or [name.lower() for name in header] != expected:
        raise BlockError(f"{path}: columns {' '.join(header or [])} are not {' '.join(expected)}")
    data = data[increasing(data[:, 0], path, BlockError)]
    time = data[:, 0] * 1e9
    probe = {net: data[:, index + 1] for index, net in enumerate(COLUMN_PROBES)}

    # a run whose wordline does not reach the supply that the deck was given ran another corner
    if not 0.95 * vdd < np.max(probe["wl"]) < 1.05 * vdd:
        raise BlockError(f"{path}: the wordline peaks at {np.max(probe['wl']):.3f} V against a {vdd:g} V supply")
    wordline = _crossing(time, probe["wl"], vdd / 2)
    if wordline is None:
        raise BlockError(f"{path}: the wordline never rose")
    read_wordline = _crossing(time, probe["rwl"], vdd / 2)
    if read_wordline is None:
        raise BlockError(f"{path}: the read wordline never rose")
    sense = _crossing(time, probe["sae"], vdd / 2, after=wordline)
    start = _crossing(time, probe["sae"], vdd / 10, after=wordline)

    one_left, one_right, zero_left, zero_right = (probe[net] for net in LATCH_PROBES)
    split = {"one": 1e3 * (probe["blone"] - probe["blbone"]), "zero": 1e3 * (probe["blbzero"] - probe["blzero"])}
    latch = {"one": 1e3 * (one_left - one_right), "zero": 1e3 * (zero_right - zero_left)}
    return Trace(wordline_ns=wordline, lead_ns={"one": 0.0, "zero": read_wordline - wordline},
                 sense_ns=None if sense is None else sense - wordline,
                 rise_ns=None if sense is None or start is None else sense - start, time_ns=time - wordline,
                 split_mv=split, latch_mv=latch, q_one=float(probe["qone"][-1]), q_zero=float(probe["qzero"][-1]))


def _trim_levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(3)]


def _column_body(codes, vdd, stop_ns, stop_at_sense):
    """Runs at each code in turn; stop_at_sense is True, False, or the codes whose run ends at SAE."""
    lines = [f".include {ROOT / level}" for level in COLUMN_LEVELS]
    lines += [f".include {BENCHES / 'column.inc'}", "", ".control", "set wr_singlescale", "set wr_vecnames",
              "save v(vdd) " + " ".join(f"v({net})" for net in COLUMN_PROBES)]
    probes = " ".join(f"v({net})" for net in COLUMN_PROBES)
    for code in codes:
        for bit, level in enumerate(_trim_levels(code, vdd)):
            lines.append(f"alter vtrim{bit} dc = {level:g}")
        lines.append("delete all")
        if stop_at_sense is True or (stop_at_sense and code in stop_at_sense):
            lines.append(f"stop when v(sae) > {0.9 * vdd:g}")
        lines += [f"tran 20p {stop_ns:g}n uic", f"wrdata code{code}.txt {probes}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class ColumnRun:
    """Nominal column runs: SAE time at each code run, and the bitlines of the last code's run."""

    sense_ns: dict  # code: SAE half swing, ns from the wordline's
    rise_ns: dict  # code: SAE's 10 % point to its half swing
    split_mv: dict  # code: {'one': mV, 'zero': mV} at that code's SAE, in its own run
    trace: Trace  # of the last code, whose SAE comes after every other

    @property
    def step_ns(self):
        return (max(self.sense_ns.values()) - min(self.sense_ns.values())) / (max(self.sense_ns) - min(self.sense_ns))

    def grid_ns(self, latch=False):
        """Times from WL that the model fits over: from before the first code's SAE to the last code's.

        The latch's inputs hold the bitlines only until SAE's 10 % point, where the pass gates start
        to close, so the latch's grid ends there, less the mismatch samples' spread of SAE.
        """
        low, high = min(self.sense_ns.values()), max(self.sense_ns.values())
        low -= WINDOW_MARGIN_STEPS * self.step_ns
        if latch:
            low -= self.rise_ns[min(self.rise_ns)]
            high -= self.rise_ns[max(self.rise_ns)] + SENSE_SPREAD_NS
        return np.linspace(low, high, WINDOW_POINTS)

    def discharge_points(self):
        """Bitline and latch split of each column over the window that the codes span, for the model's fit."""
        leads = self.trace.lead_ns
        return (self.trace.points(self.grid_ns(), self.trace.split_mv, leads),
                self.trace.points(self.grid_ns(latch=True), self.trace.latch_mv, leads))


def column_run(setup, codes=(0, LAST_CODE)):
    """Column, replica and timer without mismatch at each code, each run ended once SAE is up."""
    if len(codes) < 2 or sorted(codes) != list(codes):
        raise BlockError(f"column: codes {codes} must be two or more, in rising order")
    run, _ = _simulate(setup, "column", "column: split against time at trim codes " + ", ".join(map(str, codes)),
                       _column_body(codes, setup.vdd, stop_ns=3.5, stop_at_sense=True))
    sense, rise, split = {}, {}, {}
    for code in codes:
        trace = read_trace(run / f"code{code}.txt", setup.vdd)
        if trace.sense_ns is None or trace.rise_ns is None:
            raise BlockError(f"column: SAE never rose at code {code}")
        sense[code] = trace.sense_ns
        rise[code] = trace.rise_ns
        split[code] = trace.split_at(trace.sense_ns)
    return ColumnRun(sense_ns=sense, rise_ns=rise, split_mv=split, trace=trace)


def cell_samples(setup, column, seeds):
    """Latch split of each column over the codes' window, and the SAE times, for each fixed-seed mismatch sample.

    Each sample runs at the last code, so SAE comes after the window, then at code 1 until SAE, so
    the spread of SAE is known at both ends of the slow detector's codes. The splits are timed from
    the sample's own wordlines, so the replica's and timer's mismatch reach the model only through
    the spread of the SAE times.
    """
    grid = column.grid_ns(latch=True)
    stop_ns = column.trace.wordline_ns + max(column.sense_ns.values()) + SAMPLE_MARGIN_NS
    code = max(column.sense_ns)
    samples, sense = [], {SPREAD_CODE: [], code: []}
    for seed in seeds:
        run, _ = _simulate(setup, f"cells_seed{seed}",
                           f"cells: column split at trim code {code}, SAE at code {SPREAD_CODE}, mismatch seed {seed}",
                           _column_body([code, SPREAD_CODE], setup.vdd, stop_ns=stop_ns, stop_at_sense={SPREAD_CODE}),
                           header=mismatch_header(setup.header, seed))
        trace = read_trace(run / f"code{code}.txt", setup.vdd)
        early = read_trace(run / f"code{SPREAD_CODE}.txt", setup.vdd)
        if trace.sense_ns is None or early.sense_ns is None:
            raise BlockError(f"{run.name}: SAE never rose within the run")
        if any(trace.time_ns[-1] - trace.lead_ns[value] < grid[-1] - column.trace.lead_ns[value]
               for value in model.VALUES):
            raise BlockError(f"{run.name}: run ends {trace.time_ns[-1]:.4f} ns after its wordline, before the window")
        samples.append(trace.points(grid, trace.latch_mv, column.trace.lead_ns))
        sense[code].append(trace.sense_ns)
        sense[SPREAD_CODE].append(early.sense_ns)
    return samples, sense


@dataclass(frozen=True)
class Read:
    split_mv: float  # smaller of the two columns at SAE
    errors: int  # columns whose output is wrong at the end of the read


def column_read(setup, code):
    """A whole read of both columns at one code, for the replay at another supply and temperature."""
    run, _ = _simulate(setup, f"read_code{code}", f"read: both columns at trim code {code}",
                       _column_body([code], setup.vdd, stop_ns=READ_NS, stop_at_sense=False))
    trace = read_trace(run / f"code{code}.txt", setup.vdd)
    if trace.sense_ns is None:
        raise BlockError(f"{run.name}: SAE never rose")
    split = trace.split_at(trace.sense_ns)
    errors = int(trace.q_one < 0.9 * setup.vdd) + int(trace.q_zero > 0.1 * setup.vdd)
    return Read(split_mv=min(split.values()), errors=errors)


# sense amplifier

def offset_samples(setup, seeds):
    """Offset of the sense amplifier in mV for each fixed-seed mismatch sample, by the offset bench's bisection."""
    offsets = []
    for seed in seeds:
        run, log = _simulate(setup, f"offset_seed{seed}",
                             f"offset: queltra_sense input offset by bisection, mismatch seed {seed}",
                             _reuse("offset.sp"), header=mismatch_header(setup.header, seed))
        offsets.append(figures(log, ["offset_mv"], run.name)["offset_mv"])
    return offsets


def noise_run(setup):
    """Differential noise in mV on the latch nodes while they track the bitlines, from .noise."""
    run, log = _simulate(setup, "noise", "noise: queltra_sense tracking its bitlines, from .noise",
                         _reuse("sense_noise.sp"))
    noise = figures(log, ["noise_mv"], run.name)["noise_mv"]
    if noise <= 0:
        raise BlockError(f"noise: {noise} mV is not a noise")
    return noise


# the model from the block runs

def build_model(setup, cell_seeds, offset_seeds):
    """The column run and the read model built on it, from this setup's block runs."""
    column = column_run(setup)
    samples, sense = cell_samples(setup, column, cell_seeds)
    offsets = offset_samples(setup, offset_seeds)
    noise = noise_run(setup)
    nominal, latch = column.discharge_points()
    rise = (column.rise_ns[min(column.rise_ns)], column.rise_ns[max(column.rise_ns)])
    return column, model.build(column.sense_ns, nominal, latch, samples, sense, column.trace.lead_ns, offsets, noise,
                               rise_ns=rise)


# write-0 inside the real pulse

@dataclass(frozen=True)
class Writes:
    pulse_ns: float
    margins_ns: list  # pulse left after each cell's Q passed half supply
    unfinished: int  # cells holding '1' after the write and precharge


def write_samples(setup, seed):
    """Write-0 of eight mismatched cells on one row, timed inside the wordline pulse of the real control."""
    run, log = _simulate(setup, f"write0_seed{seed}",
                         f"write0_pulse: eight write-0 cells in the real pulse, mismatch seed {seed}",
                         _reuse("write0_pulse.sp"), header=mismatch_header(setup.header, seed))
    return read_writes(log, run.name)


def read_writes(log, where):
    shares = [f"write0_q{cell}_share" for cell in range(WRITE_CELLS)]
    found = figures(log, ["write_pulse_ns"] + shares, where)

    margins, unfinished = [], 0
    for cell in range(WRITE_CELLS):
        margin = found.get(f"write0_margin{cell}_ns")
        share = found[f"write0_q{cell}_share"]
        # a cell back at '1' after the write failed, whether or not Q crossed half supply on the way
        if share > 0.5:
            unfinished += 1
        elif margin is not None:
            margins.append(margin)
        else:
            raise BlockError(f"{where}: cell {cell} ends at '0' but its write was never timed")
    return Writes(pulse_ns=found["write_pulse_ns"], margins_ns=margins, unfinished=unfinished)
