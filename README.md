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
  | kit cells  |------------------>| 4 groups  |     | column and  |
  |            |                   | of 4 rows |     |   timer     |
  |            |  WLEN, RDEN, PREB +-----+-----+     |             |
  |            |-------------------------|---------->|             |
  +--+------+--+                         | WL RWL FB +------+------+
     |      |                    +-------v--------+         | SAE
     |      |                    | 16 x 16 array  |         |
     |      | PREB, WREN, DR     | (7T, drawn)    |         |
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
| CEN | input | Chip enable, active low; with CEN high the clock reaches only the enable latch |
| WEN | input | Write enable, active low (high reads) |
| A0..A3 | input | Word address, sampled at the rising edge |
| D0..D15 | input | Write data, sampled at the rising edge of a write |
| TRIM0..TRIM2 | input | Sense-enable delay code, 0 is the shortest |
| Q0..Q15 | output | Read data, held until the next read |
| VDD, VSS | supply | 1.2 V nominal |

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 1246dd9, beside a copy
of the shared documents, with an empty HOME and held to 2 cores (`taskset -c 0,1`). It ended
SIGNOFF PASS for the drawn array (`signoff/array.toml`) and SIGNOFF PASS for the macro
(`signoff/queltra.toml`), so every row of the specification is met and the macro is signed off.
The leakage stretch row is missed, as stretch rows may be, and gates nothing. The 16 x 16 array is
drawn and every macro bench simulates its extracted netlist (capacitance only). Every other block
is simulated from its schematic. trimmed finds the code at each corner with the model and the
trim-search engine, and kept code 2 at every corner, so the figures after trim below are for code 2.
A part whose reads at code 0 are all right keeps code 1, at which the macro has not been run.

| Row | Limit | Result | Worst corner | Source | Status |
|---|---|---|---|---|---|
| function_typical | 0 errors | 0 errors, 32 of 32 reads | tt | extracted array | met |
| function_corners | 0 errors | 0 errors, 32 of 32 reads | every corner | extracted array | met |
| read_access | at most 5 ns | 1.556 ns | ss_cold | extracted array | met |
| bitline_split | at least 100 mV | 219.6 mV | ff_hot | extracted array | met |
| energy | at most 3 pJ | 2.862 pJ | tt, code 2 | extracted array | met |
| model_split | at most 15 % | 9.78 % | tt | model against extracted array | met |
| write0_time | at most 2 ns, mean + 3 sigma | 0.994 ns | ss_cold, 50 samples | schematic cell | met |
| read_snm | at least 60 mV, mean - 3 sigma | 104.6 mV | ff_hot, 50 samples | schematic cell | met |
| sa_offset | at most 15 mV, sigma | 9.92 mV | sf_cold, 30 samples | schematic | met |
| logic_bench | 0 failures | 0 | | RTL in Icarus | met |
| logic_reset | 0 unknown outputs | 0 | | RTL in Icarus | met |
| logic_setup_slack | at least 0 ns | 1.77 ns | slow | routed engine | met |
| logic_hold_slack | at least 0 ns | 0.126 ns | fast | routed engine | met |
| logic_route | 0 violations | 0 | | routed engine | met |
| leakage | at most 500 pA a bit | 81,749 pA | ff_hot | extracted array | missed (stretch) |
| read_access_stretch | at most 4 ns | 1.556 ns | ss_cold | extracted array | met (stretch) |

The figures at each corner:

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Trim code kept by the search against the model | 2 | 2 | 2 | 2 | 2 |
| Wrong bits in the search's 512 at code 0, and at code 1 | 8, 0 | 37, 0 | 104, 0 | 28, 0 | 8, 0 |
| Read access at that code (ns) | 1.016 | 1.556 | 0.789 | 1.197 | 1.376 |
| Earliest change of Q after a read's edge (ns) | 0.938 | 1.442 | 0.734 | 1.107 | 1.277 |
| Bitline split at SAE at that code, smallest (mV) | 290 | 319 | 220 | 255 | 259 |
| Model split against the macro's mean, larger of '1' and '0' (%) | 9.8 | 13.7 | 11.1 | 14.6 | 16.7 |
| Latch split at code 0, column bench (mV) | 28.7 | 19.8 | 10.9 | 23.1 | 28.3 |
| Smallest trim step (ps, and mV of bitline split) | 67.6, 85.1 | 86.3, 84.0 | 53.2, 59.1 | 57.4, 67.8 | 96.5, 68.5 |
| Bitline split at code 7, mean - 3 sigma of 20 samples (mV) | 704 | 789 | 514 | 592 | 598 |
| Read access at code 7, short bench (ns) | | 2.029 | | | 1.882 |
| Split at the replayed code, smallest over the four ends (mV) | 225 | 240 | 205 | 191 | 262 |
| RBLB peak and dip (V) | 1.459, -0.267 | 1.341, -0.252 | 1.571, -0.243 | 1.334, -0.221 | 1.315, -0.260 |
| Data bitline peak and dip (V) | 1.247, -0.105 | 1.114, -0.116 | 1.386, -0.023 | 1.118, -0.113 | 1.119, -0.049 |
| Write-0, mean + 3 sigma (ns) | 0.534 | 0.994 | 0.398 | 0.808 | 0.619 |
| Read SNM, mean - 3 sigma (mV) | 210 | 236 | 105 | 230 | 126 |
| Sense-amplifier offset sigma (mV) | 9.82 | 9.84 | 9.28 | 9.92 | 9.62 |
| Write pulse in the macro, shortest (ns) | 2.94 | 3.49 | 3.10 | 2.94 | 4.39 |
| Newton iterations of the trimmed macro run | 43,639 | 42,412 | 40,366 | 43,187 | 40,430 |

Read access after trim fell from 1.85 ns to 1.556 ns at ss_cold, short of the 1.45 ns that the
plan aimed at. The model reads the '0' 9.8 to 16.7 % low, because the read wordline of the column
run that it is fitted to lags WL by 19 to 49 ps more than in the macro; model_split is judged at tt,
where it is met (design notes, Model's '0' split low at every corner).

The project adds rows of its own, in the same run.

| Row | Limit | Result | Worst corner |
|---|---|---|---|
| latch_code0 | at most 37 mV | 28.7 mV | tt |
| split_code7 | at least 100 mV, mean - 3 sigma | 514 mV | ff_hot, 20 samples |
| latch_kept | at least 850 mV, mean - 3 sigma | 1,080 mV | fs_hot, 20 samples |
| trim_step | at least 45 ps | 53.2 ps | ff_hot |
| trim_step_split | at least 45 mV | 59.1 mV | ff_hot |
| rblb_peak | at most 1.65 V | 1.571 V | ff_hot |
| rblb_dip | at least -0.3 V | -0.267 V | tt |
| bitline_peak | at most 1.65 V | 1.386 V | ff_hot |
| bitline_dip | at least -0.3 V | -0.116 V | ss_cold |
| q_glitches | 0 | 0 | every corner |
| q_stray_changes | 0 | 0 | every corner |
| read_access_code7 | at most 5 ns | 2.029 ns | ss_cold |
| predicted_split_kept | at least 100 mV | 301.5 mV | tt |
| predicted_read_z | at least 7.41 | 10.25 | tt |
| replay_split | at least 100 mV | 191.4 mV | sf_cold |
| replay_errors | 0 | 0 | every corner |
| write1_margin | at least 0.5 ns, mean - 3 sigma | 1.02 ns | ff_hot, 20 samples |
| write1_held | at least 0.9 | 0.996 | ff_hot, 20 samples |
| write0_margin | at least 0.5 ns, mean - 3 sigma | 1.91 ns | sf_cold, 20 samples |
| write0_held | at least 0.9 | 1.000 | ff_hot, 20 samples |
| write_pulse | at least 2.5 ns | 2.86 ns | tt, 20 samples |
| feedback_before_wordline | at least 0.2 ns | 0.429 ns | ff_hot, 20 samples |
| wordline_before_feedback | at least 0.1 ns | 0.459 ns | ff_hot, 20 samples |
| wordline_before_driver | at least 0.1 ns | 0.317 ns | ff_hot, 20 samples |
| feedback_before_precharge | at least 0.1 ns | 0.193 ns | ff_hot, 20 samples |
| driver_before_precharge | at least 0.1 ns | 0.281 ns | ff_hot, 20 samples |
| read_current | at least 5 uA | 31.7 uA | fs_hot |
| read_paths | at least 1 | 1.27 | ss_cold |
| read_bump | at most 80 mV | 38.1 mV | ff_hot |
| write0_nominal | at most 2 ns | 0.514 ns | tt |

The energy bench gives, for each access at tt and code 2: control 0.952 pJ, columns 0.850 pJ,
decoder 0.481 pJ, replica 0.295 pJ, timer 0.196 pJ and array 0.087 pJ, and 0.018 pJ for an idle
cycle with CEN and every input quiet.

The trim now sets the sense timing. Code 0 gives less split at the sense latch's inputs than the
model needs at every corner, so the search against the model reads wrong bits at code 0, passes
code 1 and keeps code 2 with its guard step. The leakage stretch row is out of reach with this
cell, because the long, low-threshold N2, N3 and N4 leak most, and stands in `signoff/pending` with
its cause.

The shortest bench of each block was also run at four crossings that the corners leave out
(ss and ff at 1.08 V and 125 C, ss with best-case and ff with worst-case passives). Every block
worked there, and the figures are in `doc/corner_crossings.rst`. The datasheet
(`doc/datasheet.rst`) and the tester procedure (`doc/tester_procedure.rst`) describe the macro and
its production trim.

## Tools

The project needs the `signoff` command, which judges every figure against the specification's
limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only in items that stand in `signoff/pending`. It also needs ngspice, xschem, Magic, KLayout
and the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 12 or later (`iverilog` and `vvp`), Yosys,
OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` for the trim-search engine, and Python 3
with numpy, scipy and pytest (installed by `.ci/run`).

| Command | What it does | Time |
|---|---|---|
| `make all` | Netlists the cells, writes the stimulus, checks the generated array netlist and draws the array in Magic | about 1 minute |
| `make check` | Everything above, the unit tests, then `signoff run` on `signoff/array.toml` and `signoff/queltra.toml` | 93.7 minutes and 181.7 core-minutes on 2 cores, 30.6 minutes and 190.0 core-minutes on 8 |
| `make typical` | The march bench at code 7 at tt alone (64 accesses) | about 17 minutes on one core |
| `make crossings` | The shortest bench of each block at the four crossings, not in CI | about 5 minutes on 6 cores |
| `make picture` | `doc/queltra_array.png` from the drawn array, not in CI | seconds |
| `make plots RUN=folder` | The datasheet's plots in `doc/` from the outputs of a whole sign-off run (this checkout's own by default), drawn with KLayout's Qt, not in CI | seconds |

`make check` is the test command that CI runs. `.ci/run` prints the pending list first and its wall
time and CPU time last. The run above, held to 2 cores (`taskset -c 0,1`), took 5,619 s of wall time
and 181.7 core-minutes, inside the plan's budget of 100 minutes on 2 cores and the 120 minutes that
CI allows. The five trimmed runs took about 22 minutes each, two at a time, and printed 40,366 to
43,639 Newton iterations for their macro runs, against about 47,000 for the same 64 accesses before
the dummy ring lost its devices and the reads were shortened. A second run of `.ci/run` on a clean
clone of commit c51826c, which changes only the ctrl bench (no row uses it), the plot script and
documents against commit 1246dd9, used all 8 cores and took 1,835 s and 190.0 core-minutes, with
the same verdicts and a values.csv identical to the 2-core run's. That is 5.6 minutes over the
plan's aim of 25 minutes on 8 cores (0.6 over the specification's 30), because one trimmed corner
takes about 26 minutes end to end. A run on commit 439b6ae, which changes only documents, took
1,847 s and 188.3 core-minutes on 8 cores with the same verdicts.

## Design

Every access reads or writes one whole row, so the array has no column multiplexer and no
half-selected cell. The leaf cells are xschem schematics in `cells/`, with the reason for each size
written beside the device. The levels above them are SPICE in `spice/`. The control is built from
the kit's standard cells and three leaf cells of its own, and is simulated at transistor level.

| Block | Source | Content |
|---|---|---|
| queltra_bitcell | cells/ | 7T cell: P1/N1 with N1 on N5 (gate FB), P2/N2, N3 from BLB on WL, N4 from BL on RWL |
| queltra_rowdrv | cells/ | Static NAND4 row select, WL and RWL drivers, NAND2 FB driver |
| queltra_precharge | cells/ | Precharge and equaliser on PREB, single-ended write driver on BLB |
| queltra_sense | cells/ | PMOS pass gates on SAE, in series with PMOS gates on WREN, onto a cross-coupled latch that decides on SAE; output latch on LATCH, output buffer |
| queltra_repcell | cells/ | Bitcell devices with Q and FB tied high, always reading '1' through N3, N1 and N5, with a PMOS clamp holding RBLB at VDD until the replica wordline is up |
| queltra_timer | cells/ | Fast replica detector that drives the SAE driver alone at code 0; slow detector with seven thermometer-coded MIM steps for codes 1 to 7 |
| queltra_addrlatch, queltra_datalatch | cells/ | Latch rows for A0 to A3 with WEN, and for D0 to D15, each on one clock pair |
| queltra_writetimer | cells/ | Write pulse timed by a long NMOS discharging a small capacitor, held by a keeper until precharge |
| queltra_array | netlist/, layout/ | 256 cells in a ring of 68 dummy sites without transistors; netlist typed out by `scripts/array.py`, layout drawn by `layout/queltra_array.tcl` |
| queltra_ctrl | spice/ | Enable latch and gated clock, the latch rows, a static run state and the self-timed read and write sequences |
| queltra_decoder | spice/ | Four groups of four row drivers, each group's enables gated by A3 and A2 |
| queltra_trim | rtl/ | Trim-search engine in synthesisable SystemVerilog, described in `doc/trim_engine.rst` |
| queltra_column, queltra_replica, queltra_core, queltra | spice/ | Column periphery, replica column of 16 firing cells with its own wordline driver and precharge, macro with a supply port for each block, and the macro top |

A read raises WL and RWL of the addressed row, and the replica wordline 60 to 100 ps ahead of them,
because the replica's driver takes RDEN through two stages where a data row takes four. All 16
replica cells discharge the replica bitline. At code 0 the fast detector drives the SAE driver
alone. Codes 1 to 7 pass through the slow detector, whose node carries the steps that TRIM
switches in (at least 53 ps and 59 mV of bitline split a code at every corner, column bench in the
run on commit 1246dd9). The output latch is
transparent from RDEN, so Q follows the sense amplifier as soon as it resolves. The amplifier's
pass gates close as SAE rises, so its latch decides on the split at its inputs alone, and the read
wordlines fall one delay cell and three gates after SAE. LATCH falls as precharge returns, and
precharge restores the replica bitline, which takes SAE down.

The trim sets SAE where the split is just enough on each part. Code 0 gives less split at the sense
latch's inputs than the model needs (37 mV, for a read whose failure is drawn afresh on every read)
at every corner (10.9 to 28.7 mV, same run), and the search keeps the first clean code plus one
guard step. A part reads right wherever each column's latch split exceeds that column's own fixed
offset, so a part may pass at code 0 and keep code 1.

A write first drives FB of the addressed row low, which cuts the feedback of its cells, and drives
every BLB from its write driver (high for a '0', low for a '1'). The wordline rises at least 0.2 ns
later and stays up for a pulse timed by the write timer. The sense amplifiers are cut from their
bitlines while WREN is high. The write ends with the wordline's far end below N3's threshold
before FB rises and before the write driver lets go, in either order, and precharge returns last.

In an idle cycle (CEN high) only the enable latch is clocked. The address and WEN latches open only
ahead of an enabled edge, and the data latches only ahead of a write.

The macro has no feedback amplifier and no self-biased block, so no stability or start-up row
applies.

## Layout

The array is drawn by `layout/queltra_array.tcl`, a Magic script that draws the cell once, mirrors
it so that neighbours share contacts and wells, and places 18 x 18 sites: the 256 cells and a ring
of 68 dummy sites. A dummy site keeps the wells, gates and metal of a cell but has no Activ, so it
holds no transistor and every piece of it is tied to VSS (or to FB, under the FB line). Activ cut
away under the gates only would leave islands below the kit's minimum Activ area. Bitline pairs run
on Metal2, 1.185 um from the VSS shields on the column edges and from the VSS column in the middle
of the cell. Each bitline leaves its contact by a short Metal1 and Metal2 jog, and a Metal1 shield
on the Metal2 shield separates the pads of neighbouring columns. WL and RWL run on Metal3 and FB on
Metal1, and FB climbs to Metal3 in the left dummy column. Every row line is labelled on Metal3 at the
left edge and every bitline on Metal2 at the bottom edge. Substrate ties run in four rows, at most
12 um from any N+ area. The kit's metal, Activ and GatPoly fill is blocked over the whole array
(NoMetFiller, Activ:nofill, GatPoly:nofill), so the chip's fill cannot change the loads the array is
signed off with.

The capacitances below are wire capacitances from `signoff extract signoff/array.toml
queltra_array` (the devices' junctions come on top), for the present layout and for the one with
the shields at minimum spacing.

| Figure | Present | Shields at minimum spacing |
|---|---|---|
| Cell pitch | 5.54 um along the wordlines, 3.80 um along the bitlines | same |
| Array with dummies and ties | 101.7 um by 70.4 um, 7,161 um2 | same |
| Transistors | 1,792 | 2,268 (476 in the dummy ring) |
| Extracted BL | 17.2 fF in every column | 23.7 fF (24.5 fF in column 0) |
| Extracted BLB | 14.8 fF | 23.2 fF |
| To the next column's bitline | none extracted | 0.36 fF |
| Extracted WL | 21.3 fF (21.9 fF in rows 0 and 15) | 23.8 fF (24.4 fF) |
| Extracted RWL | 18.3 to 18.5 fF | 17.7 to 17.8 fF |
| Extracted FB | 25.3 to 26.6 fF | 24.1 to 24.8 fF |

![drawn array](doc/queltra_array.png)

`signoff/array.toml` judges the drawn array alone: the kit's DRC deck, LVS against the generated
netlist, extraction, and the array_split bench. That bench reads rows 0 and 1 of a checkerboard,
so every column's falling line lies next to a neighbour's reference line and every BL and BLB is
timed once. Its rows take the slowest column of each value.

| Row | Limit | Present, worst corner | Shields at minimum spacing |
|---|---|---|---|
| split_time_one | at most 300 ps | 209 ps, fs_hot | 241 ps, fs_hot |
| split_time_zero | at most 300 ps | 74.3 ps, fs_hot | 87.6 ps, fs_hot |
| reference_droop | at most 5 mV | 0 mV, never below precharge | 4.98 mV, ff_hot |

The split time runs from the wordline at its driver to 100 mV on the pair, and the droop is the
reference line's fall below its precharged level during 0.7 ns of wordline. The kit's deck that
the drc runs checks LU.b and the wide-metal spacing rules. The project keeps no script of its own
for those two rules, because it writes no second copy of a check that the sign-off command makes,
and that part of the specification stays on the pending list with this reason.

## Simulation

Every simulation uses ngspice with `reltol=1e-3`, the KLU solver and one thread, and the macro
benches take at most a 0.1 ns step with the trapezoidal method damped (`xmu=0.4`). Undamped, the
kit buffer on CLK rang and stopped trimmed at sf_cold with "Timestep too small". The damped method
lands within 21 ps of a run with a 20 ps step on the short bench's read access at tt, where the
undamped one lands within 38 ps, and takes 6 % fewer Newton iterations (design notes). The whole
macro has 3,525 PSP transistors and 3,661 with its bench, since the dummy ring holds none and the control has 424 (from 672), and the extracted
array adds about 6,900 coupling capacitors. Every macro run prints its transient Newton iterations,
the stable measure of its cost, because the time an iteration takes moves by about 30 % from one
machine and load to the next. A 64-access trimmed run takes 40,000 to 44,000 iterations and about
17 minutes of one core, and the four-access short bench about 3,500. A 7 ns clock would remove only
quiet time points, and a write at ss_hot_low ends 8.6 ns after its edge, so the benches keep a
10 ns clock.

## Verification

`signoff/queltra.toml` includes a copy of the locked limits (`signoff/queltra.limits.toml`) and
lists the leaf cells, the drawn array and the benches. Every bench is a plain ngspice deck, except
trimmed, which makes the model's block runs, runs the trim-search engine against the model in Icarus and
then writes and runs the macro's deck at the code found, and model and replay, which make their block runs through `queltra/blocks.py`. Measurement code (`queltra/`) has unit tests under `tests/`, and the arithmetic inside the
write0 and leakage decks is tested against stand-in cells with a known answer
(`tests/cases/`).

| Bench | Form | Holds | Prints |
|---|---|---|---|
| march | deck and read-back | macro at code 7, tt, 64 accesses (`make typical`, not in CI) | errors, reads_measured, read_access_ns, Q's earliest change, glitches and stray changes, Newton iterations |
| trimmed | command | the model's block runs, the engine in Icarus against the model, then the macro at the code found, the same 64 accesses, every corner | p_bit and z at each code, trim_code, errors, reads_measured, read_access_ns, q_earliest_ns, q_glitches, q_stray_changes, split_mv, model_split_error_pct, rwl_lag_ns beside the model's, write_pulse_ns, newton_iterations |
| energy | deck and post | macro at the code the search keeps at tt (2), 16 accesses of random data, half writes, every read checked | energy_pj from each access's first input change, each block's share, energy_idle_pj from a quiet cycle, newton_iterations |
| cell | deck | one cell without mismatch | read currents and bumps, VM2, write-0 lift, N3's threshold, per-terminal leakage |
| column | deck | a '1' and a '0' column with the replica, timer and a row group, the read ended from SAE as the control ends it, codes 0 to 7 | SAE time from WL and from RWL, bitline split at SAE's half swing and latch split at its 10 % point for each value and code, the smallest step in ps and mV, peak and dip of RBLB and of the bitlines, SAE to Q, Q's disturbance before SAE, SAE restore |
| column_split | deck | the same circuit, codes 0 and 7, mismatch on cells, replica and timer | split and latch split at code 0, split_code7_mv, latch_kept_mv (the split the latch holds once the wordlines have fallen) |
| write0 | deck | one cell on a full bitline with its row and write drivers, WL held 20 ns, run ends once written | write0_ns |
| write1 | deck | a write-1 and a write-0 cell with the real control, row group and write driver | pulse margins, levels held, the write's end gaps timed at N3's threshold |
| snm | deck and post | one cell in the read condition, two transfer curves | read_snm_mv |
| offset | deck | sense amplifier, bisection of the input split | offset_mv |
| leakage | deck | extracted array idle, checkerboard | leakage_pa |
| array_split | deck | extracted array, rows 0 and 1 read, every bitline timed (array configuration) | split_one_ps, split_zero_ps, worst_column, reference_droop_mv |
| ctrl | deck | control, decoder and precharge, each on its own supply (`signoff sim`, no row) | sequence gaps, energy per read, write and idle cycle |
| short | deck and read-back | macro at code 7, two writes and two reads, ss_cold and fs_hot (row read_access_code7) | errors, reads_measured, read_access_ns, newton_iterations |
| trim_rtl | command | trim-search engine and a behavioural macro in Icarus, 75 searches | failures, unknown_outputs |
| trim_flow | command | trim-search engine through the stock OpenROAD flow, slow and fast, 5 % derate | setup_slack_ns, hold_slack_ns, route_violations |
| model | command | column, replica and timer at codes 0 and 7, 30 cell, replica and timer samples, 30 offset samples, the sense amplifier in .noise, 8 write-0 cells with the control, then the engine's search against the model | bitline and latch split, sigma, z, the split that a 1e-12 read needs and the read failure (or its bound) at each code, trim_code, split_kept_mv, z_kept, offset_sigma_mv, noise_mv, write-0 margin |
| replay | command | the model at 1.2 V and 25 C on the corner's process, then both columns read at the code found at 1.08 and 1.32 V, -40 and 125 C | replay_code, split at each end, split_mv, errors |

The march writes the checkerboard ascending, then reads each word and overwrites it with its
inverse ascending, then reads the inverse descending. Reads are ordered so that every Q bit changes
from one read to the next, and a read whose outputs cannot be timed fails the run. Each bit is timed
at its last crossing before the sample, so a late decision is not hidden behind an early glitch,
and no access time or split is printed when any read is wrong. The split is signed by the bit that
the read must return.

Four faults are planted, each a patch applied to a copy, and the run above caught all four:

| Fault | Patch | Must fail |
|---|---|---|
| N5's gate tied to VDD, so a write-0 can never complete | `tests/faults/n5_gate_vdd.patch` | write0_nominal, one run at tt |
| The p+ strip of the second substrate tie row dropped from the layout script | `tests/faults/missing_tie_row.patch` | drc of the array configuration |
| The trim-search engine keeps the first clean code without its guard step | `tests/faults/no_guard_step.patch` | logic_bench |
| The left NMOS of the sense amplifier's latch pair at half width, so the model's offset rises | `tests/faults/sense_half_latch_device.patch` | predicted_read_z, one run of the model bench at tt |

Everything not met or not yet built is listed in `signoff/pending`, which CI prints. The design
review's findings and the tests that cover them are in `doc/design_review.rst`, the failures met
during design, with their causes and fixes, in `doc/design_notes.rst`, and the crossings in
`doc/corner_crossings.rst`. The datasheet is `doc/datasheet.rst` and the production trim is
`doc/tester_procedure.rst`.
