# Queltra

Queltra is a 16-word by 16-bit single-port SRAM hard macro on IHP SG13G2, built from sg13_lv MOS
for 1.2 V (1.08 to 1.32 V, -40 to 125 C). It holds the sequencer and fault-log RAM of a
power-management chip. Its cell is the 7T cell: a feedback transistor under the inverter that
drives QB is turned off by the row's FB line during a write, so the cell is written from BLB alone.
Its sense enable comes from a replica bitline whose delay is set by a 3-bit trim code.

```
  CLK CEN WEN A[3:0] D[15:0]                            TRIM[2:0]
        |                                                   |
  +-----v------+  AR, ARB, WLEN,   +-----------+     +------v------+
  |  control   |  RDEN, WREN       |  decoder  |     |   replica   |
  | kit cells  |------------------>| 16 rowdrv |     | column and  |
  |            |                   +-----+-----+     |   timer     |
  |            |  WLEN, RDEN, PREB       |           |             |
  |            |-------------------------|---------->|             |
  +--+------+--+                         | WL RWL FB +------+------+
     |      |                    +-------v--------+         | SAE
     |      |                    | 16 x 16 array  |         |
     |      | PREB, WREN, DR     |      (7T)      |         |
     |      v                    +-------+--------+         |
     |  +--------------------------------v--+  BL, BLB      |
     |  | 16 columns: precharge, write      |<--------------+
     |  | driver, sense amp, output latch   |
     |  +-----------------+-----------------+
     +-- LATCH ---------->|
                          v Q[15:0]
```

| Port | Direction | Description |
|---|---|---|
| CLK | input | A rising edge starts an access |
| CEN | input | Chip enable, active low |
| WEN | input | Write enable, active low (high reads) |
| A0..A3 | input | Word address, sampled at the rising edge |
| D0..D15 | input | Write data, sampled at the rising edge |
| TRIM0..TRIM2 | input | Sense-enable delay code, 0 is the shortest |
| Q0..Q15 | output | Read data, held until the next read |
| VDD, VSS | supply | 1.2 V nominal |

## Results

Every figure below is from schematic netlists: the leaf cells from xschem, and the array with
estimated wire loads, because the array is not drawn yet. No figure is extracted and none comes
from the model, which is not built yet. Unless another run is named, the figures come from one run
of `.ci/run` (`make check`, which ends in `signoff run signoff/queltra.toml`) on a clean clone of
commit f21f22d, which took 2,539 s on 8 cores. Macro figures are at trim code 7, because the trim search is not built yet.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| read_access | at most 5 ns | 3.16 ns | ss_cold | met |
| read_access_stretch | at most 4 ns | 3.16 ns | ss_cold | met (stretch) |
| write0_time | at most 2 ns, mean + 3 sigma | 0.99 ns | ss_cold, 50 samples | met |
| read_snm | at least 60 mV, mean - 3 sigma | 104.6 mV | ff_hot, 50 samples | met |
| bitline_split | at least 100 mV | 926 mV | ff_hot | met |
| sa_offset | at most 15 mV sigma | 22.8 mV | ff_hot, 30 samples | missed, pending |
| energy | at most 3 pJ | 4.10 pJ | tt | missed, pending |
| model_split | at most 15 % | not measured | | pending, model not built |
| function_typical | 0 errors | 0 errors, 48 of 48 reads | tt, march | met |
| function_corners | 0 errors | 0 errors, 32 of 32 reads | every corner | met |
| leakage | at most 500 pA a bit | 81,783 pA | ff_hot | missed (stretch) |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route | | not measured | | pending, engine not built |

The figures at each corner:

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Read access, code 7 (ns) | 1.94 | 3.16 | 1.42 | 2.41 | 2.57 |
| Bitline split at SAE, code 7 (mV) | 1134 | 1093 | 926 | 1081 | 967 |
| Write pulse in the macro (ns) | 3.54 | 4.53 | 3.16 | 4.05 | 4.75 |
| Write-0, mean + 3 sigma (ns) | 0.53 | 0.99 | 0.40 | 0.81 | 0.62 |
| Read SNM, mean - 3 sigma (mV) | 209.6 | 236.4 | 104.6 | 229.7 | 125.5 |
| Sense-amplifier offset sigma (mV) | 10.1 | 10.0 | 22.8 | 9.8 | 12.9 |

The project adds its own rows on the write sequence, run by the write1 bench with the real control
and 20 mismatch samples at every corner, in the same run.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| write1_margin (pulse left after Q of a write-1 passes half supply, mean - 3 sigma) | at least 0.5 ns | 1.09 ns | ff_hot |
| write1_held (Q after the write and precharge, share of VDD) | at least 0.9 | 0.995 | ff_hot |
| write_pulse | at least 2.5 ns | 3.06 ns | ff_hot |
| feedback_before_wordline | at least 0.2 ns | 0.39 ns | ff_hot |
| wordline_before_feedback | at least 0.1 ns | 0.28 ns | sf_cold |
| feedback_before_precharge | at least 0.1 ns | 0.28 ns | ff_hot |

The split at sense enable is close to a full swing at every corner. The cell's read current (31.8
to 53.3 uA through the three-stack, in the one-cell sweep of the design notes) is far above the
5 uA that the replica timing was planned for, so a data bitline has fallen 100 mV within about
0.16 ns of its wordline (column and timer run at tt, design notes), long before the replica path
fires. The leakage row is
out of reach with this cell, because a cell holding '0' has its short N1 off with the full supply
across it.

## Tools

The project needs the `signoff` command, which judges every figure against the specification's
limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only in items that stand in `signoff/pending`. It also needs ngspice, xschem and the IHP
SG13G2 PDK under `$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (installed by `.ci/run`).

Two commands cover normal use:

| Command | What it does |
|---|---|
| `make typical` | Builds the netlists and runs the whole macro at tt (the march bench), printing its figures |
| `make check` | Builds everything, runs the unit tests, then `signoff run signoff/queltra.toml` whole |

`make check` is the test command that CI runs.

## Design

Every access reads or writes one whole row, so the array has no column multiplexer and no
half-selected cell. The leaf cells are xschem schematics in `cells/`, with the reason for each size
written beside the device. The levels above them are SPICE in `spice/`. The array netlist
`netlist/queltra_array.spice` is generated by `scripts/array.py` from a planned cell pitch of
5.0 um by 4.0 um and 0.2 fF/um of wire on every line (the kit's cparasitic), and a test fails if the
two differ. The control is built from the kit's standard cells and is simulated at transistor level.

| Block | Source | Content |
|---|---|---|
| queltra_bitcell | cells/ | 7T cell: P1/N1 with N1 on N5 (gate FB), P2/N2, N3 from BLB on WL, N4 from BL on RWL |
| queltra_rowdrv | cells/ | Static NAND4 row select, WL and RWL drivers, NAND2 FB driver |
| queltra_precharge | cells/ | Precharge and equaliser on PREB, single-ended write driver on BLB |
| queltra_sense | cells/ | Double-tail latch sense amplifier, output latch on LATCH, output buffer |
| queltra_repcell | cells/ | Bitcell devices with Q and FB tied high, always reading '1' through N3, N1 and N5 |
| queltra_timer | cells/ | Replica detector, three binary delay stages selected by TRIM, SAE driver |
| queltra_ctrl | spice/ | Input latches, access flip-flop and self-timed read and write sequences, kit cells only |
| queltra_decoder, queltra_column, queltra_replica, queltra | spice/ | Row drivers, column periphery, replica column with 4 replica cells, macro top |

A read raises WL and RWL of the addressed row together with the replica wordline. The replica
bitline falls four times faster than a data bitline, the detector fires near half supply, and SAE
follows after the delay that TRIM selects. LATCH then captures the sense amplifier's decision, the
wordlines fall and precharge returns.

A write first drives FB of the addressed row low, which cuts the feedback of its cells, and drives
every BLB from its write driver (high for a '0', low for a '1'). The wordline rises at least 0.2 ns
later and stays up for a pulse timed by a kit delay chain. The write ends with the wordline
falling first. The write driver then lets go and FB rises, and precharge returns last. The plan puts
FB ahead of the driver, but the driver lets go up to 0.11 ns earlier, which is on the pending list.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row
applies.

## Simulation

Every simulation uses ngspice with `reltol=1e-3` and the KLU solver. The whole macro with its bench
has 4,381 PSP transistors. A four-access macro run at tt (two idle cycles, two writes, two reads,
70 ns) took 2 min 18 s of wall time, about 35 s an access or 20 s a clock cycle
(`signoff sim signoff/queltra.toml short --corner tt`, then with `method=gear` as well, on this
machine with other runs sharing it). The same run with `method=gear reltol=1e-4` and the default
solver took 13 min 40 s.
In an earlier whole run (commit b19b830, 2,313 s), the march (96 accesses, 98 clock cycles) ran
for 28.5 minutes, starting 8 minutes into the run, and set the wall time. The run above took
2,539 s, with the write1 rows at five corners in place of one.

## Verification

`signoff/queltra.toml` includes a copy of the locked limits (`signoff/queltra.limits.toml`) and
lists the leaf cells, the array and the benches. Every bench is a plain ngspice deck, except
trimmed, which writes and runs its own deck so that it can later hold the model and the trim
search. Measurement code (`queltra/`) has unit tests under `tests/`.

| Bench | Form | Holds | Prints |
|---|---|---|---|
| march | deck and read-back | macro at code 7, tt, 96 accesses | errors, reads_measured, read_access_ns |
| trimmed | command | macro at code 7, both backgrounds, 64 accesses | errors, reads_measured, read_access_ns, split_mv, write_pulse_ns, trim_code |
| energy | deck | macro, 16 accesses of random data, half writes | energy_pj |
| write0 | deck | one cell on a full bitline with its row and write drivers, WL held 20 ns | write0_ns |
| write1 | deck | one cell with the real control, row driver and write driver | write1_margin_ns, write_pulse_ns and the write's end order |
| snm | deck and post | one cell in the read condition, two transfer curves | read_snm_mv |
| offset | deck | sense amplifier, bisection of the input split | offset_mv |
| leakage | deck | array idle, checkerboard, transient | leakage_pa |
| ctrl | deck | the control alone (run by `signoff sim`, no row) | sequence gaps |
| short | deck and read-back | macro, two writes and two reads, for the simulation rate (`signoff sim`, no row) | errors, reads_measured, read_access_ns |

The march writes the checkerboard, then reads each word and overwrites it with its inverse
ascending, then reads and rewrites the checkerboard descending, then reads it. Reads are ordered so
that every Q bit changes from one read to the next, and a read whose outputs cannot be timed fails
the run. Until the trim search exists, trimmed runs at code 7, which is also the slowest code a part
can be trimmed to.

One planted fault is run by `signoff run`: N5's gate tied to VDD (`tests/faults/n5_gate_vdd.patch`),
which must fail write0_time because the write of a '0' can then never complete.

Everything not met or not yet built is listed in `signoff/pending`, which CI prints. The design
review's findings and the tests that cover them are in `doc/design_review.rst`, and the failures met
during design, with their causes and fixes, in `doc/design_notes.rst`.
