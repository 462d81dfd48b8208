import pathlib
import subprocess
import sys

import pytest

from queltra import pattern

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_array_netlist_matches_its_generator():
    typed = subprocess.run([sys.executable, "scripts/array.py"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert typed == (ROOT / "netlist/queltra_array.spice").read_text()


def test_array_netlist_has_every_cell_once():
    text = (ROOT / "netlist/queltra_array.spice").read_text()
    cells = [line.split()[0] for line in text.splitlines() if line.endswith("queltra_bitcell")]
    assert len(cells) == len(set(cells)) == pattern.WORDS * pattern.BITS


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
    assert stop_ns == (pattern.IDLE_CYCLES + 4 + 1) * pattern.PERIOD_NS
    cen = next(line for line in lines if line.startswith("vCEN"))
    assert cen.startswith("vCEN cen_in 0 pwl(0n {1*vdd}")
    assert "20n {1*vdd} 20.1n {0*vdd}" in cen
