Queltra datasheet
=================

Queltra is a single-port static RAM hard macro of 16 words by 16 bits on IHP SG13G2, built from
sg13_lv MOS for a 1.2 V supply. It holds the sequencer and fault-log RAM of a power-management
chip. Its cell is a 7T cell in which a feedback transistor under the inverter that drives QB is
turned off by the row's FB line during a write, so the cell is written from BLB alone. Every access
reads or writes one whole row, so the macro has no column multiplexer and no half-selected cell.
The sense amplifiers are enabled from a replica bitline of 16 firing cells, and a 3-bit code on
TRIM[2:0] adds delay to that enable in steps. The code of each part is set by a production trim,
described in the Queltra tester procedure.

The macro is signed off. Its whole sign-off run on commit 1246dd9 ended SIGNOFF PASS for the macro
and for its drawn array. The leakage stretch row is missed, and stretch rows gate nothing.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - A rising edge with CEN low starts an access.
   * - CEN
     - input
     - Chip enable, active low. With CEN high the clock reaches only the enable latch.
   * - WEN
     - input
     - Write enable, active low. WEN high reads.
   * - A[3:0]
     - input
     - Word address, sampled at the rising edge.
   * - D[15:0]
     - input
     - Write data, sampled at the rising edge of a write.
   * - TRIM[2:0]
     - input
     - Sense-enable delay code, binary, 0 is the shortest delay. Held constant in use.
   * - Q[15:0]
     - output
     - Read data, held until the next read.
   * - VDD, VSS
     - supply
     - 1.2 V nominal.

Operation
---------

A read raises the addressed row's wordline (WL) and read wordline (RWL), and the replica wordline
60 to 100 ps ahead of them. The 16 replica cells discharge the replica bitline, the timer's
detector fires, and the sense enable (SAE) rises after the delay that TRIM[2:0] adds. The sense
amplifier's pass gates close as SAE rises, so its latch decides on the split at its inputs alone,
and the wordlines fall one delay cell and three gates after SAE, so the discharging bitline stops
part way down. Precharge then returns, restores the replica bitline and takes SAE down.

The output latch is transparent from the start of a read until precharge returns, so Q follows the
sense amplifier as soon as it resolves. Before the amplifier resolves, Q keeps the last word read.
Each Q bit then changes once, from the last word to the new one, and holds through later writes and
idle cycles until the next read. The read-back of every macro run counts any further crossing of a
Q bit inside a read (q_glitches) and any change of Q outside a read (q_stray_changes), and both are
project rows held at 0 at every corner.

A write first drives FB of the addressed row low, which cuts the feedback of its cells, and drives
every BLB from its write driver (high for a '0', low for a '1'). The sense amplifiers are cut from
their bitlines while the write runs. The wordline rises after FB has fallen and stays up for a pulse
timed by the control's write timer. It falls below N3's threshold before FB rises and before the
write driver lets go, and precharge returns last.

In an idle cycle (CEN high) only the enable latch is clocked. The address and WEN latches open only
ahead of an enabled edge, and the data latches only ahead of a write.

After power-up the cells hold random data and Q is undefined until the first read. Every bench
starts with two clock cycles with CEN high, and the same two cycles must come before the first
access.

Timing as tested
----------------

The macro has no Liberty view, and its timing has not been characterized. The benches apply the
single timing below (``queltra/pattern.py`` and ``benches/macro.inc``), and the figures under
Results hold for that timing only. Times are given at the sources, ahead of the kit buffers that
drive every input.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameter
     - As applied by the benches
   * - Clock period
     - 10 ns at every corner, high and low for 5 ns each
   * - Edges
     - 0.1 ns at the source, then sg13g2_buf_4 on CLK and sg13g2_buf_1 on every other input
   * - Setup of CEN, WEN, A and D
     - 5 ns, because every input changes at the falling clock edge
   * - Hold of CEN, WEN, A and D
     - 5 ns
   * - TRIM[2:0]
     - Constant for the whole run, through sg13g2_buf_1
   * - Load on each Q
     - 10 fF and one sg13g2_inv_1 (2.9 fF in the kit's typical Liberty)
   * - Clock to Q (read access)
     - 0.789 to 1.556 ns over the corners at the code found (code 2), and 2.029 ns at code 7
       (ss_cold), run on commit 1246dd9 (Results)
   * - Earliest change of Q after the edge of a read
     - 0.734 ns (ff_hot) to 1.442 ns (ss_cold) at the code found, run on commit 1246dd9

Read access is taken from CLK at the macro pin crossing half supply to the last crossing of a Q bit
through half supply toward the level sampled 9 ns after the edge. The figure of a run is its
slowest bit over all its reads (32 in the trimmed bench, 2 in the short bench), and no figure is
given when any read is wrong. The figures at the code found are for code 2, and a part that keeps
code 1 has not been run (Results).

The minimum clock period and the minimum setup and hold have not been measured, and no timing arc
has been characterized. The design notes (No 7 ns clock) give the reason that the benches keep a
10 ns clock.

Supply, temperature and corners
-------------------------------

The macro runs from one VDD of 1.2 V, from 1.08 to 1.32 V, and from -40 to 125 C. Inside the
macro each block has its own supply port, which the benches use to split the energy by block, and
the top cell ties them to VDD. The rows run at the five corners below, except those that name one
corner (function_typical and energy at tt, leakage at ff_hot), and rows with mismatch add
fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 25 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs
   * - sf_cold
     - sf
     - 1.08 V
     - -40 C
     - typical
   * - fs_hot
     - fs
     - 1.08 V
     - 125 C
     - typical

The shortest bench of each block was also run once, without mismatch, at four crossings that these
corners leave out (Corner crossings). The whole macro was not run there.

Results
-------

Every figure in this section comes from one whole sign-off run, ``.ci/run`` on a clean clone of
commit 1246dd9 held to 2 cores, called the run on commit 1246dd9 below. It ended SIGNOFF PASS for
the drawn array and for the macro. No simulation was run for this document. The figures were read
from that run's stored outputs (``spec/table.md``, ``spec/values.csv`` and each bench's logs), and
the plots were drawn from them by ``scripts/plots.py`` (``make plots RUN=folder``), which prints
every figure that it draws.

The source of each figure is given as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Meaning
   * - extracted array
     - The whole macro, with its 16 x 16 array extracted from the drawn layout (capacitance only)
       and every other block simulated from its schematic
   * - schematic
     - The block's schematic with the wire loads that its bench gives it (the column benches
       carry the extracted loads of a data column and row)
   * - model
     - The Python model of read and write errors (``queltra/model.py``), fitted to schematic block
       runs made by the bench at its own corner
   * - RTL
     - The trim-search engine (``rtl/queltra_trim.sv``) in Icarus against a behavioural macro
   * - routed engine
     - The engine through the kit's stock OpenROAD flow, timed at the kit's slow and fast Liberty
       corners with a 5 % derate

The trimmed bench first runs the model's block runs at its corner and the engine's search against a
behavioural macro whose bits fail with the model's probability. It then simulates the macro with
the extracted array at the code found. That code was 2 at every corner, so the macro figures after
trim are for code 2, the code that the search against the model kept. A part whose reads at code 0
are all right keeps code 1, at which the macro has not been run (Trim code). The energy bench holds
code 2, the code kept at tt, and the short bench code 7, the longest sense-enable delay.

.. list-table:: Rows of the specification, run on commit 1246dd9
   :header-rows: 1
   :widths: 18 20 20 14 16 12

   * - Row
     - Limit
     - Result
     - Worst corner
     - Source (bench)
     - Status
   * - function_typical
     - 0 errors
     - 0 errors, 32 of 32 reads
     - tt
     - extracted array (trimmed)
     - met at code 2
   * - function_corners
     - 0 errors
     - 0 errors, 32 of 32 reads at each corner
     - every corner
     - extracted array (trimmed)
     - met at code 2
   * - read_access
     - at most 5 ns after trim
     - 1.556 ns
     - ss_cold
     - extracted array (trimmed)
     - met at code 2
   * - bitline_split
     - at least 100 mV after trim
     - 219.6 mV
     - ff_hot
     - extracted array (trimmed)
     - met at code 2
   * - energy
     - at most 3 pJ at tt
     - 2.862 pJ
     - tt
     - extracted array (energy)
     - met at code 2
   * - model_split
     - within 15 % at tt
     - 9.78 %
     - tt
     - model against extracted array (trimmed)
     - met at code 2
   * - write0_time
     - at most 2 ns, mean + 3 sigma
     - 0.994 ns
     - ss_cold, 50 samples
     - schematic cell (write0)
     - met
   * - read_snm
     - at least 60 mV, mean - 3 sigma
     - 104.6 mV
     - ff_hot, 50 samples
     - schematic cell (snm)
     - met
   * - sa_offset
     - at most 15 mV, sigma
     - 9.92 mV
     - sf_cold, 30 samples
     - schematic (offset)
     - met
   * - logic_bench
     - 0 failures
     - 0 failures in 75 searches
     - no corner
     - RTL (trim_rtl)
     - met
   * - logic_reset
     - 0 unknown outputs after reset
     - 0
     - no corner
     - RTL (trim_rtl)
     - met
   * - logic_setup_slack
     - at least 0 ns
     - 1.77 ns
     - slow and fast
     - routed engine (trim_flow)
     - met
   * - logic_hold_slack
     - at least 0 ns
     - 0.126 ns
     - slow and fast
     - routed engine (trim_flow)
     - met
   * - logic_route
     - 0 router violations
     - 0
     - no corner
     - routed engine (trim_flow)
     - met
   * - leakage (stretch)
     - at most 500 pA a bit at ff_hot
     - 81,749 pA
     - ff_hot
     - extracted array (leakage)
     - missed
   * - read_access_stretch
     - at most 4 ns after trim
     - 1.556 ns
     - ss_cold
     - extracted array (trimmed)
     - met at code 2

The leakage stretch row cannot be met with this cell, because its long, low-threshold N2, N3 and
N4 leak most (Design review, finding F4). The model_split figure is the larger of the model's
differences from the macro's mean split over the 32 reads, for the '1' column (3.1 %) and the '0'
column (9.8 %).

The project adds rows of its own to those of the specification. Those on the read path and the
trim are listed below. The other project rows, on the read currents and bump of the cell and on the
order of the edges in a write, were met at every corner.

.. list-table:: Project rows of the read path and trim, run on commit 1246dd9
   :header-rows: 1
   :widths: 24 20 16 18 22

   * - Row
     - Limit
     - Result
     - Worst corner
     - Source (bench)
   * - latch_code0
     - at most 37 mV at the latch
     - 28.7 mV
     - tt
     - schematic (column)
   * - split_code7
     - at least 100 mV, mean - 3 sigma
     - 514 mV
     - ff_hot, 20 samples
     - schematic (column_split)
   * - latch_kept
     - at least 850 mV, mean - 3 sigma
     - 1,080 mV
     - fs_hot, 20 samples
     - schematic (column_split)
   * - trim_step
     - at least 45 ps
     - 53.2 ps
     - ff_hot
     - schematic (column)
   * - trim_step_split
     - at least 45 mV
     - 59.1 mV
     - ff_hot
     - schematic (column)
   * - rblb_peak and bitline_peak
     - at most 1.65 V
     - 1.571 and 1.386 V
     - ff_hot
     - schematic (column)
   * - rblb_dip and bitline_dip
     - at least -0.3 V
     - -0.267 and -0.116 V
     - tt and ss_cold
     - schematic (column)
   * - q_glitches and q_stray_changes
     - 0
     - 0 and 0
     - every corner
     - extracted array (trimmed)
   * - read_access_code7
     - at most 5 ns
     - 2.029 ns
     - ss_cold (run at ss_cold and fs_hot)
     - extracted array (short)
   * - predicted_split_kept
     - at least 100 mV at the code kept
     - 301.5 mV
     - tt
     - model (model)
   * - predicted_read_z
     - at least 7.41 at the code kept
     - 10.25
     - tt
     - model (model)
   * - replay_split
     - at least 100 mV
     - 191.4 mV
     - sf_cold, 1.08 V, 125 C
     - schematic (replay)
   * - replay_errors
     - 0 wrong outputs
     - 0
     - every corner
     - schematic (replay)

Every row in the two tables above was met except the leakage stretch row.

.. list-table:: Figures at each corner, run on commit 1246dd9
   :header-rows: 1
   :widths: 30 22 10 10 10 10 10

   * - Figure
     - Bench, source
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Trim code found
     - trimmed, model and RTL
     - 2
     - 2
     - 2
     - 2
     - 2
   * - Wrong bits of 512 in the search at code 0
     - trimmed, model and RTL
     - 8
     - 37
     - 104
     - 28
     - 8
   * - z at code 1 and code 2
     - trimmed, model
     - 6.33, 10.25
     - 4.73, 8.81
     - 4.74, 8.25
     - 4.33, 7.35
     - 6.31, 10.21
   * - Read access, code 2 (ns)
     - trimmed, extracted array
     - 1.016
     - 1.556
     - 0.789
     - 1.197
     - 1.376
   * - Earliest change of Q after a read's edge, code 2 (ns)
     - trimmed, extracted array
     - 0.938
     - 1.442
     - 0.734
     - 1.107
     - 1.277
   * - Split at SAE, code 2, smallest of all reads (mV)
     - trimmed, extracted array
     - 290
     - 319
     - 220
     - 255
     - 259
   * - Model split below the macro's mean, larger of '1' and '0' (%)
     - trimmed, model
     - 9.8
     - 13.7
     - 11.1
     - 14.6
     - 16.7
   * - Read access, code 7 (ns)
     - short, extracted array
     - not run
     - 2.029
     - not run
     - not run
     - 1.882
   * - Write pulse, shortest of all writes (ns)
     - trimmed, extracted array
     - 2.94
     - 3.49
     - 3.10
     - 2.94
     - 4.39
   * - Latch split at SAE, code 0 (mV)
     - column, schematic
     - 28.7
     - 19.8
     - 10.9
     - 23.1
     - 28.3
   * - Bitline split at SAE, code 7, mean - 3 sigma of 20 samples (mV)
     - column_split, schematic
     - 704
     - 789
     - 514
     - 592
     - 598
   * - Smallest SAE step (ps) and split step (mV) a code
     - column, schematic
     - 67.6, 85.1
     - 86.3, 84.0
     - 53.2, 59.1
     - 57.4, 67.8
     - 96.5, 68.5
   * - RBLB peak and dip (V)
     - column, schematic
     - 1.459, -0.267
     - 1.341, -0.252
     - 1.571, -0.243
     - 1.334, -0.221
     - 1.315, -0.260
   * - Write-0 time, mean + 3 sigma of 50 samples (ns)
     - write0, schematic cell
     - 0.534
     - 0.994
     - 0.398
     - 0.808
     - 0.619
   * - Read SNM, mean - 3 sigma of 50 samples (mV)
     - snm, schematic cell
     - 210
     - 236
     - 105
     - 230
     - 126
   * - Sense-amplifier offset sigma, 30 samples (mV)
     - offset, schematic
     - 9.82
     - 9.84
     - 9.28
     - 9.92
     - 9.62
   * - Read current of a '1' (uA)
     - cell, schematic cell
     - 53.3
     - 43.7
     - 51.5
     - 47.7
     - 31.7

The model_split row is set at tt only. The model reads the '0' 9.8 to 16.7 % below the macro,
because the column run that it is fitted to has its read wordline 19 to 49 ps later behind WL
than the macro, while its '1' is within 5.2 % at every corner.

.. list-table:: Energy at tt and code 2, run on commit 1246dd9 (energy bench, extracted array)
   :header-rows: 1

   * - Block
     - Energy an access (pJ)
   * - Control
     - 0.952
   * - Columns
     - 0.850
   * - Decoder
     - 0.481
   * - Replica
     - 0.295
   * - Timer
     - 0.196
   * - Array
     - 0.087
   * - Total, half writes and half reads of random data
     - 2.862
   * - Idle cycle with CEN and every input quiet
     - 0.018

Each access's energy is taken from the input change half a period before its edge to the next
access's, so the 16 accesses hold one setup each, and the idle figure from a cycle before the
first access in which no input moves.

.. figure:: read_access.png

   Read access at the code found (code 2) at each corner (trimmed bench, extracted array). The bar
   is the bench's figure, and each dot is the slowest bit of one of the 32 reads, timed from the
   stored Q waveforms by the project's read-back code. Drawn by ``scripts/plots.py`` from the run
   on commit 1246dd9.

.. figure:: split_by_code.png

   Split at SAE against the delay from wordline to SAE, codes 0 to 7 from left to right, without
   mismatch (column bench, schematic column with its replica, timer and row group on the extracted
   loads of a data column and row). Solid lines are the bitline split at SAE's half swing, dashed
   lines the split at the sense latch's inputs at SAE's 10 % point, each the smaller of a column
   reading '1' and one reading '0'. The bench keeps no waveform, so the plot has one point a code.
   Drawn by ``scripts/plots.py`` from the run on commit 1246dd9.

.. figure:: write0_time.png

   Write-0 time with BLB held high at each corner, 50 mismatch samples each (write0 bench,
   schematic cell on a full bitline with its row and write drivers). The black bar and its label
   give mean + 3 sigma. A sample whose write never completes would be counted as not written. Drawn
   by ``scripts/plots.py`` from the run on commit 1246dd9.

.. figure:: read_butterfly.png

   Read butterfly of the schematic cell with both wordlines on and the bitlines at VDD (snm bench),
   50 mismatch samples at tt and at ff_hot, the corner with the smallest margin. Blue is QB with Q
   forced, red is Q with QB forced, and the sample with the smallest margin is drawn bold. Drawn by
   ``scripts/plots.py`` from the run on commit 1246dd9.

.. figure:: energy_by_block.png

   Energy an access at tt and code 2 by block, from each block's own supply source, and the energy
   of an idle cycle (energy bench, extracted array, 16 accesses of random data, half writes, every
   read checked). Drawn by ``scripts/plots.py`` from the run on commit 1246dd9.

Trim code
---------

TRIM[2:0] is a binary code. At code 0 a fast detector on the replica bitline drives the SAE driver
alone. Codes 1 to 7 pass through a slower detector, and the timer decodes the code into a
thermometer code that switches one MIM step onto that detector's node for each count above the
first, so code 7 switches all of them and the delay rises with every code.

The code of each part is chosen on the tester by the production trim (Queltra tester procedure).
It steps the code up from 0 at 1.2 V and 25 C, writes and reads back the checkerboard and its
inverse at each code, and keeps the first code with no error plus one guard step. A part therefore
leaves test with a code from 1 to 7, or at code 7 flagged without a guard step, or is rejected.

Code 0 gives less split at the sense latch's inputs than the model needs, about 37 mV, at every
corner (10.9 to 28.7 mV, project row latch_code0). That need is for a read whose failure is drawn
afresh on every read. A part reads right wherever each column's latch split exceeds that column's
own fixed offset, so a part may read every word right at code 0 and keep code 1. Each code adds at
least 53 ps of delay and 59 mV of bitline split at every corner (trim_step and trim_step_split), so
one guard step carries the first passing code well past the 100 mV of the bitline_split row, and
code 7 still gives at least 514 mV at mean - 3 sigma with the replica and timer mismatched
(split_code7). In the run on commit 1246dd9 the search against the model read 8 to 104 wrong bits
of 512 at code 0, none at code 1, and kept code 2 at every corner, so the figures after trim in
this datasheet are for code 2. The macro has not been run at code 1.

The model of read and write errors is described in the design notes (Read and write error model).
At tt the model bench gave the figures below. The latch split is taken at SAE's 10 % point, z is
that split over its sigma (each spread at its 95 % upper bound), and a read of 16 bits fails if any
bit does. A read fails once in 1e12 at z = 7.41, and past that the model gives only the bound.

.. list-table:: Model at tt, run on commit 1246dd9
   :header-rows: 1

   * - Code
     - Bitline split (mV)
     - Latch split (mV)
     - Sigma (mV)
     - z
     - Read failure
   * - 0
     - 119.2
     - 29.9
     - 14.7
     - 2.03
     - 0.29
   * - 1
     - 210.5
     - 99.7
     - 15.8
     - 6.33
     - 2.0e-9
   * - 2
     - 301.5
     - 175.8
     - 17.1
     - 10.25
     - below 1e-12
   * - 3
     - 392.3
     - 250.4
     - 18.1
     - 13.80
     - below 1e-12
   * - 7
     - 753.4
     - 468.7
     - 16.9
     - 27.70
     - below 1e-12

The replay bench runs the same search at 1.2 V and 25 C on the process and passives of each corner,
with the model from 30 cell and 30 offset samples, then reads a column holding '1' and one holding
'0' at the code found at the ends of supply and temperature. It kept code 2 at every corner, and
no read was wrong.

.. list-table:: Split at SAE at code 2 in the replay, run on commit 1246dd9 (schematic, mV)
   :header-rows: 1

   * - Supply, temperature
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 1.08 V, -40 C
     - 322
     - 331
     - 304
     - 268
     - 382
   * - 1.08 V, 125 C
     - 225
     - 240
     - 205
     - 191
     - 262
   * - 1.32 V, -40 C
     - 353
     - 359
     - 332
     - 305
     - 403
   * - 1.32 V, 125 C
     - 256
     - 271
     - 232
     - 224
     - 289

Layout
------

Only the array is drawn, by ``layout/queltra_array.tcl``. With its ring of 68 dummy sites, which
hold no transistors, and four rows of substrate ties it measures 101.7 um by 70.4 um. Its bitlines
run on Metal2 1.185 um from their shields (17.2 fF on BL and 14.8 fF on BLB), every row line and
bitline reaches its edge, and the kit's fill is blocked over it, so a chip's fill cannot change its
loads. It is DRC clean and matches its netlist in LVS (array configuration, run on commit 1246dd9).
The periphery has no layout yet, so the macro has no outline, pin placement or LEF view.

.. figure:: queltra_array.png

   The drawn array (Activ, GatPoly, NWell, Metal1 and Metal2), drawn by ``scripts/picture.py``
   (``make picture``).

Not characterized
-----------------

The following have not been measured or made:

- a Liberty view and its timing arcs, so the macro cannot be timed by a tool
- the minimum clock period and the minimum setup and hold of every input
- the energy an access at codes other than 2, the code kept at tt
- the macro at code 1, which a part keeps when all its reads at code 0 are right, so no figure
  after trim is given for such a part
- the layout of the periphery, and with it extraction of anything but the array
- the macro on silicon, and the production trim on a part

Planted faults
--------------

Each fault is a patch applied to a copy of the project, and the sign-off run must fail the named
check with it.

.. list-table::
   :header-rows: 1
   :widths: 34 26 18 22

   * - Fault
     - Patch
     - Must fail
     - Run on commit 1246dd9
   * - The gate of N5 is tied to VDD, so the feedback is never cut and a write-0 never completes.
     - ``tests/faults/n5_gate_vdd.patch``
     - write0_nominal, one run at tt
     - caught, write0 gave no write0_ns
   * - The p+ strip of the second row of substrate ties is dropped from the layout script.
     - ``tests/faults/missing_tie_row.patch``
     - drc of the array configuration
     - caught, 32 LU.b violations
   * - The trim-search engine keeps the first code that reads back clean and drops the guard step.
     - ``tests/faults/no_guard_step.patch``
     - logic_bench (trim_rtl)
     - caught, 73 failures
   * - One NMOS of the sense amplifier's latch pair (MXNL) is drawn at half width, which offsets
       the amplifier.
     - ``tests/faults/sense_half_latch_device.patch``
     - predicted_read_z (model)
     - caught, z 3.93 at the kept code against 7.41
