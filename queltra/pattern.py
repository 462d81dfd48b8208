"""Access sequences for the macro benches, and the PWL stimulus that drives them."""

import dataclasses
import random

WORDS = 16
BITS = 16
PERIOD_NS = 10.0
IDLE_CYCLES = 2
EDGE_NS = 0.1

# the read-back samples a read this far into its cycle, and a run ends half a period after the
# last access's sample
SAMPLE_FRACTION = 0.9

CHECKERBOARD_EVEN = 0x5555
CHECKERBOARD_ODD = 0xAAAA
MASK = (1 << BITS) - 1


@dataclasses.dataclass(frozen=True)
class Access:
    write: bool
    address: int
    data: int  # written data, or the data a read must return


def checkerboard(address):
    return CHECKERBOARD_EVEN if address % 2 == 0 else CHECKERBOARD_ODD


def inverse(address):
    return checkerboard(address) ^ MASK


def march():
    """Checkerboard written ascending, read and overwritten with its inverse ascending, then read descending."""
    up, down = range(WORDS), range(WORDS - 1, -1, -1)
    accesses = [Access(True, a, checkerboard(a)) for a in up]
    for a in up:
        accesses += [Access(False, a, checkerboard(a)), Access(True, a, inverse(a))]
    accesses += [Access(False, a, inverse(a)) for a in down]
    return accesses


def short():
    """Two writes and two reads, for the simulation rate."""
    return [Access(True, 3, 0x5A5A), Access(True, 12, 0xA5A5), Access(False, 3, 0x5A5A), Access(False, 12, 0xA5A5)]


def random_accesses(count=16, seed=7):
    """Half writes and half reads of random data; each read returns the last word written there."""
    generator = random.Random(seed)
    stored, accesses = {}, []
    for index in range(count):
        if index % 2 == 0 or not stored:
            address, data = generator.randrange(WORDS), generator.randrange(1 << BITS)
            stored[address] = data
            accesses.append(Access(True, address, data))
        else:
            address = generator.choice(sorted(stored))
            accesses.append(Access(False, address, stored[address]))
    return accesses


SEQUENCES = {"march": march, "short": short, "random": random_accesses}


def cycle_start_ns(index, period_ns=None):
    """Rising clock edge of access number index, after the idle cycles (negative in the idle cycles)."""
    period_ns = PERIOD_NS if period_ns is None else period_ns
    return (IDLE_CYCLES + index) * period_ns + period_ns / 2


def input_change_ns(index, period_ns=None):
    """Falling clock edge at which the inputs of access number index change, half a period before its edge."""
    period_ns = PERIOD_NS if period_ns is None else period_ns
    return cycle_start_ns(index, period_ns) - period_ns / 2


def stop_ns(accesses, period_ns=None):
    """End of a run: half a period after the sample point of the last access."""
    period_ns = PERIOD_NS if period_ns is None else period_ns
    return cycle_start_ns(len(accesses) - 1, period_ns) + (SAMPLE_FRACTION + 0.5) * period_ns


def reads(accesses):
    """(clock edge in ns, expected word) of every read, in order."""
    return [(cycle_start_ns(i), a.data) for i, a in enumerate(accesses) if not a.write]


def _pwl(name, levels, period_ns):
    """A source that takes levels[k] (0 or 1, times vdd) in cycle k, changing at the falling clock edge."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = cycle * period_ns
            points += [(change, levels[cycle - 1]), (change + EDGE_NS, levels[cycle])]
    body = " ".join(f"{t:g}n {{{level}*vdd}}" for t, level in points)
    return f"v{name} {name.lower()}_in 0 pwl({body})"


def stimulus(accesses):
    """PWL sources for CLK, CEN, WEN, A and D, named <port>_in, and the stop time."""
    stop = stop_ns(accesses)
    lines = []

    # the clock stops low after the last access
    clock = []
    for cycle in range(IDLE_CYCLES + len(accesses)):
        rise = cycle * PERIOD_NS + PERIOD_NS / 2
        clock += [(rise, 0), (rise + EDGE_NS, 1), (rise + PERIOD_NS / 2, 1), (rise + PERIOD_NS / 2 + EDGE_NS, 0)]
    lines.append("vclk clk_in 0 pwl(0 0 " + " ".join(f"{t:g}n {{{v}*vdd}}" for t, v in clock) + ")")

    idle = [None] * IDLE_CYCLES
    active = idle + list(accesses) + [None]
    lines.append(_pwl("CEN", [0 if a else 1 for a in active], PERIOD_NS))
    lines.append(_pwl("WEN", [0 if a and a.write else 1 for a in active], PERIOD_NS))
    for bit in range(4):
        lines.append(_pwl(f"A{bit}", [(a.address >> bit) & 1 if a else 0 for a in active], PERIOD_NS))
    for bit in range(BITS):
        lines.append(_pwl(f"D{bit}", [(a.data >> bit) & 1 if a and a.write else 0 for a in active], PERIOD_NS))
    return lines, stop
