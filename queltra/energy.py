from dataclasses import dataclass
from pathlib import Path

import numpy as np

from queltra import pattern
from queltra.wrdata import increasing, read_table

BLOCKS = ("control", "decoder", "array", "columns", "replica", "timer")


class EnergyError(ValueError):
    pass


@dataclass(frozen=True)
class Supplies:
    time_ns: np.ndarray
    currents: np.ndarray  # one row per block, in the order of BLOCKS, as ngspice gives i(source)


def source_names():
    return [f"i(v{block})" for block in BLOCKS]


def read_supplies(path):
    """Block supply currents written by wrdata with wr_singlescale and wr_vecnames."""
    expected = ["time"] + source_names()
    header, data = read_table(path, EnergyError)
    if header is None or [name.lower() for name in header] != expected:
        raise EnergyError(f"{path}: columns {' '.join(header or [])} do not name time and the "
                          f"{len(BLOCKS)} block supplies in order")
    data = data[increasing(data[:, 0], path, EnergyError)]
    return check_supplies(data[:, 0] * 1e9, data[:, 1:].T, str(path))


def check_supplies(time_ns, currents, name="supplies"):
    time_ns = np.asarray(time_ns, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if time_ns.ndim != 1 or time_ns.size < 2:
        raise EnergyError(f"{name}: fewer than two time points")
    if currents.shape != (len(BLOCKS), time_ns.size):
        raise EnergyError(f"{name}: currents and time differ in shape")
    if not (np.all(np.isfinite(time_ns)) and np.all(np.isfinite(currents))):
        raise EnergyError(f"{name}: value not finite")
    if np.any(np.diff(time_ns) <= 0):
        raise EnergyError(f"{name}: time does not increase")
    return Supplies(time_ns, currents)


def _charge(time_ns, current, start_ns, stop_ns):
    """Charge in coulombs delivered by a source over a window, by the trapezoid rule."""
    inside = (time_ns > start_ns) & (time_ns < stop_ns)
    time = np.concatenate([[start_ns], time_ns[inside], [stop_ns]])
    values = np.interp(time, time_ns, current)
    # ngspice counts a source's current from its + node through it, so a source that delivers reads negative
    return -float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time * 1e-9)))


def block_energy_pj(supplies, vdd, start_ns, stop_ns):
    """Energy that each block draws over a window, in pJ, keyed by block."""
    if not supplies.time_ns[0] <= start_ns < stop_ns <= supplies.time_ns[-1]:
        raise EnergyError(f"window {start_ns:g} to {stop_ns:g} ns lies outside the run "
                          f"({supplies.time_ns[0]:g} to {supplies.time_ns[-1]:g} ns)")
    return {block: vdd * _charge(supplies.time_ns, current, start_ns, stop_ns) * 1e12
            for block, current in zip(BLOCKS, supplies.currents)}


def access_energy(supplies, vdd, accesses, period_ns=pattern.PERIOD_NS):
    """Energy per access of each block, from the first access's input change over one period an access.

    Each access's period starts where its inputs change, so the window holds one setup an access.
    Its end is where the inputs return to idle, so a sequence must end on an access that is over
    within half a period of its edge (a read at tt).
    """
    start = pattern.input_change_ns(0, period_ns)
    stop = pattern.input_change_ns(len(accesses), period_ns)
    energies = block_energy_pj(supplies, vdd, start, stop)
    return {block: value / len(accesses) for block, value in energies.items()}


def idle_energy(supplies, vdd, period_ns=pattern.PERIOD_NS):
    """Energy of the last idle cycle before the first access's inputs change, all blocks together.

    CEN is high and every input is still, and the first idle cycle is left out as it follows the
    operating point.
    """
    stop = pattern.input_change_ns(0, period_ns)
    return sum(block_energy_pj(supplies, vdd, stop - period_ns, stop).values())


def figures(supplies, vdd, accesses, period_ns=pattern.PERIOD_NS):
    per_block = access_energy(supplies, vdd, accesses, period_ns)
    total = sum(per_block.values())
    if total <= 0:
        raise EnergyError(f"the macro drew {total:.4g} pJ an access, so its supplies are not the ones read")
    lines = [f"energy_{block}_pj = {value:.4f}" for block, value in per_block.items()]
    lines.append(f"energy_idle_pj = {idle_energy(supplies, vdd, period_ns):.4f}")
    lines.append(f"energy_pj = {total:.4f}")
    return lines
