import pathlib
import subprocess
import sys

import pytest

from queltra import pattern

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_array_netlist_matches_its_generator():
    typed = subprocess.run([sys.executable, "scripts/array.py"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / "netlist/queltra_array.spice").read_text()


def array_instances():
    text = (ROOT / "netlist/queltra_array.spice").read_text()
    return [line.split() for line in text.splitlines() if line.endswith("queltra_bitcell")]


def test_array_netlist_has_every_cell_once_and_no_dummy():
    cells = array_instances()
    names = [fields[0] for fields in cells]
    assert len(names) == len(set(names)) == pattern.WORDS * pattern.BITS
    for fields in cells:
        row, column = fields[0][2:].split("c")
        assert fields[1:8] == [f"BL{column}", f"BLB{column}", f"WL{row}", f"RWL{row}", f"FB{row}", "VDD", "VSS"]


def test_array_ports_and_no_wire_loads():
    text = (ROOT / "netlist/queltra_array.spice").read_text()
    ports = next(line for line in text.splitlines() if line.startswith(".subckt")).split()[2:]
    expected = [f"{bus}{bit}" for bus in ("BL", "BLB") for bit in range(pattern.BITS)]
    expected += [f"{bus}{word}" for bus in ("WL", "RWL", "FB") for word in range(pattern.WORDS)]
    assert ports == expected + ["VDD", "VSS"]
    assert "cparasitic" not in text


def test_march_length_and_order():
    accesses = pattern.march()
    assert len(accesses) == 64
    assert sum(not access.write for access in accesses) == 32


@pytest.mark.parametrize("name", ["march", "short"])
def test_every_output_bit_changes_between_reads(name):
    words = [word for _, word in pattern.reads(pattern.SEQUENCES[name]())]
    for before, after in zip(words, words[1:]):
        assert before ^ after == pattern.MASK


def test_march_reads_return_what_was_written():
    memory = {}
    for access in pattern.march():
        if access.write:
            memory[access.address] = access.data
        else:
            assert memory[access.address] == access.data


def test_stimulus_holds_inputs_through_each_cycle():
    lines, stop_ns = pattern.stimulus(pattern.short())
    assert stop_ns == pattern.cycle_start_ns(3) + 1.4 * pattern.PERIOD_NS
    cen = next(line for line in lines if line.startswith("vCEN"))
    assert cen.startswith("vCEN cen_in 0 pwl(0n {1*vdd}")
    assert "20n {1*vdd} 20.1n {0*vdd}" in cen


def test_run_ends_half_a_period_after_the_last_sample():
    accesses = pattern.short()
    lines, stop_ns = pattern.stimulus(accesses)
    last_sample = pattern.cycle_start_ns(len(accesses) - 1) + pattern.SAMPLE_FRACTION * pattern.PERIOD_NS
    assert stop_ns == pytest.approx(last_sample + pattern.PERIOD_NS / 2)

    # no clock edge after the last access's falling edge
    clock = next(line for line in lines if line.startswith("vclk"))
    times = [float(token[:-1]) for token in clock[clock.index("(") + 1:-1].split()[2::2]]
    assert max(times) <= pattern.cycle_start_ns(len(accesses) - 1) + pattern.PERIOD_NS / 2 + pattern.EDGE_NS
