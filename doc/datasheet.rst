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

The macro is not signed off. Its whole sign-off runs on commits 0adca9e and 1f8100f ended SIGNOFF
OPEN because the energy row is missed. The leakage stretch row is also missed, and stretch rows
gate nothing.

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
     - 0.970 to 1.85 ns over the corners at the code found (code 1), and 2.03 ns at code 7
       (ss_cold), run on commit 0adca9e (Results)

Read access is taken from CLK at the macro pin crossing half supply to the last crossing of a Q bit
through half supply toward the level sampled 9 ns after the edge. The figure of a run is its
slowest bit over all its reads (32 in the trimmed bench, 2 in the short bench), and no figure is
given when any read is wrong.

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
commit 0adca9e, called the run on commit 0adca9e below. It ended SIGNOFF PASS for the drawn array
and SIGNOFF OPEN for the macro. No simulation was run for this document. The figures were read from
that run's stored outputs (``spec/table.md``, ``spec/values.csv`` and each bench's logs), and the
plots were drawn from them by ``scripts/plots.py`` (``make plots RUN=folder``), which prints every
figure that it draws.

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
the extracted array at the code found. That code was 1 at every corner, so the macro figures after
trim are at code 1. The march, energy and short benches hold code 7, the longest sense-enable
delay.

.. list-table:: Rows of the specification, run on commit 0adca9e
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
     - extracted array (march)
     - met at code 7
   * - function_corners
     - 0 errors
     - 0 errors, 32 of 32 reads at each corner
     - every corner
     - extracted array (trimmed)
     - met at code 1
   * - read_access
     - at most 5 ns after trim
     - 1.85 ns
     - ss_cold
     - extracted array (trimmed)
     - met at code 1
   * - bitline_split
     - at least 100 mV after trim
     - 256 mV
     - ff_hot
     - extracted array (trimmed)
     - met at code 1
   * - energy
     - at most 3 pJ at tt
     - 3.38 pJ
     - tt
     - extracted array (energy)
     - missed at code 7
   * - model_split
     - within 15 % at tt
     - 12.9 %
     - tt
     - model against extracted array (trimmed)
     - met at code 1
   * - write0_time
     - at most 2 ns, mean + 3 sigma
     - 0.994 ns
     - ss_cold, 50 samples
     - schematic cell (write0)
     - met
   * - read_snm
     - at least 60 mV, mean - 3 sigma
     - 105 mV
     - ff_hot, 50 samples
     - schematic cell (snm)
     - met
   * - sa_offset
     - at most 15 mV, sigma
     - 9.42 mV
     - ff_hot, 30 samples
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
     - 1.79 ns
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
     - 91,071 pA
     - ff_hot
     - extracted array (leakage)
     - missed
   * - read_access_stretch
     - at most 4 ns after trim
     - 1.85 ns
     - ss_cold
     - extracted array (trimmed)
     - met at code 1

The energy row stays missed after three recorded attempts (design notes, Energy per access,
second and third attempts), and it was measured at code 7 only. The leakage stretch row cannot be
met with this cell, because its long, low-threshold N2, N3 and N4 leak most (Design review,
finding F4).

The model_split figure is the larger of the model's differences from the macro's mean split over the 32
reads, for the '1' column (12.2 %) and the '0' column (12.9 %).

The project adds rows of its own to those of the specification. Those on the read path and the
trim are listed below. The other project rows, on the read currents and bump of the cell and on the
order of the edges in a write, were met at every corner.

.. list-table:: Project rows of the read path and trim, run on commit 0adca9e
   :header-rows: 1
   :widths: 24 20 16 18 22

   * - Row
     - Limit
     - Result
     - Worst corner
     - Source (bench)
   * - read_access_code7
     - at most 5 ns
     - 2.03 ns
     - ss_cold (run at ss_cold and fs_hot)
     - extracted array (short)
   * - split_code0
     - at least 85 mV, mean - 3 sigma
     - 215 mV
     - ff_hot, 20 samples
     - schematic (column_split)
   * - split_code1
     - at least 100 mV, mean - 3 sigma
     - 236 mV
     - ff_hot, 20 samples
     - schematic (column_split)
   * - trim_step
     - at least 10 ps
     - 18.4 ps
     - ff_hot
     - schematic (column)
   * - predicted_split_code1
     - at least 100 mV
     - 313 mV
     - tt
     - model (model)
   * - predicted_read_failure
     - at most 1e-12 a 16-bit read, code 1
     - 1.95e-134
     - tt
     - model (model)
   * - replay_split
     - at least 100 mV
     - 218 mV
     - sf_cold, 1.08 V, 125 C
     - schematic (replay)
   * - replay_errors
     - 0 wrong outputs
     - 0
     - every corner
     - schematic (replay)

Every row in the two tables above was met except energy and the leakage stretch row.

.. list-table:: Figures at each corner, run on commit 0adca9e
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
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Read access, code 1 (ns)
     - trimmed, extracted array
     - 1.24
     - 1.85
     - 0.970
     - 1.46
     - 1.67
   * - Split at SAE, code 1, smallest of all reads (mV)
     - trimmed, extracted array
     - 348
     - 377
     - 256
     - 309
     - 284
   * - Model split below the macro's mean, larger of '1' and '0' (%)
     - trimmed, model
     - 12.9
     - 14.0
     - 9.5
     - 8.1
     - 17.5
   * - Probability that a bit fails, code 1
     - trimmed, model
     - 1.2e-135
     - 1.6e-71
     - 2.0e-158
     - 3.6e-74
     - 1.8e-136
   * - Read access, code 7 (ns)
     - march at tt, short, extracted array
     - 1.40
     - 2.03
     - not run
     - not run
     - 1.86
   * - Write pulse, shortest of all writes (ns)
     - trimmed, extracted array
     - 3.44
     - 4.37
     - 3.06
     - 3.74
     - 4.52
   * - Split at SAE, code 0, mean - 3 sigma of 20 samples (mV)
     - column_split, schematic
     - 271
     - 303
     - 215
     - 265
     - 226
   * - Split at SAE, code 1, mean - 3 sigma of 20 samples (mV)
     - column_split, schematic
     - 295
     - 325
     - 236
     - 283
     - 249
   * - Wordline to SAE, code 0 (ns)
     - column, schematic
     - 0.349
     - 0.485
     - 0.296
     - 0.380
     - 0.495
   * - SAE delay step a code (ps)
     - column, schematic
     - 23.0 to 23.7
     - 28.9 to 30.6
     - 18.4 to 19.4
     - 19.5 to 20.2
     - 34.7 to 36.8
   * - SAE to Q, code 1 (ns)
     - column, schematic
     - 0.363
     - 0.607
     - 0.264
     - 0.478
     - 0.466
   * - Write-0 time, mean + 3 sigma of 50 samples (ns)
     - write0, schematic cell
     - 0.534
     - 0.994
     - 0.398
     - 0.808
     - 0.619
   * - Write-1 pulse margin, mean - 3 sigma of 20 samples (ns)
     - write1, schematic cell
     - 1.95
     - 2.75
     - 1.06
     - 2.42
     - 1.98
   * - Read SNM, mean - 3 sigma of 50 samples (mV)
     - snm, schematic cell
     - 210
     - 236
     - 105
     - 230
     - 126
   * - Sense-amplifier offset sigma, 30 samples (mV)
     - offset, schematic
     - 8.83
     - 8.71
     - 9.42
     - 8.65
     - 8.87
   * - Read current of a '1' (uA)
     - cell, schematic cell
     - 53.3
     - 43.7
     - 51.5
     - 47.7
     - 31.7

The model_split row is set at tt only. At fs_hot the model's '0' split is 17.5 % below the macro's mean,
outside the 15 % that the row allows at tt, while its '1' split is 8.5 % below.

.. list-table:: Energy at tt and code 7, run on commit 0adca9e (energy bench, extracted array)
   :header-rows: 1

   * - Block
     - Energy an access (pJ)
   * - Control
     - 1.32
   * - Columns
     - 1.03
   * - Decoder
     - 0.478
   * - Replica
     - 0.255
   * - Timer
     - 0.218
   * - Array
     - 0.0886
   * - Total, half writes and half reads of random data
     - 3.38
   * - Idle cycle with CEN high
     - 0.718

.. figure:: read_access.png

   Read access at the code found (code 1) at each corner (trimmed bench, extracted array). The bar
   is the bench's figure, and each dot is the slowest bit of one of the 32 reads, timed from the
   stored Q waveforms by the project's read-back code. Drawn by ``scripts/plots.py`` from the run
   on commit 0adca9e.

.. figure:: split_by_code.png

   Split at SAE against the delay from wordline to SAE, codes 0 to 7 from left to right, without
   mismatch (column bench, schematic column with its replica, timer and row group on the extracted
   loads of a data column and row). Each point is the smaller split of a column reading '1' and
   one reading '0'. The bench prints only the SAE time and the split of each code and keeps no
   waveform, so the plot has one point a code. Drawn by ``scripts/plots.py`` from the run on
   commit 0adca9e.

.. figure:: write0_time.png

   Write-0 time with BLB held high at each corner, 50 mismatch samples each (write0 bench,
   schematic cell on a full bitline with its row and write drivers). The black bar and its label
   give mean + 3 sigma. A sample whose write never completes would be counted as not written. Drawn
   by ``scripts/plots.py`` from the run on commit 0adca9e.

.. figure:: read_butterfly.png

   Read butterfly of the schematic cell with both wordlines on and the bitlines at VDD (snm bench),
   50 mismatch samples at tt and at ff_hot, the corner with the smallest margin. Blue is QB with Q
   forced, red is Q with QB forced, and the sample with the smallest margin is drawn bold. Drawn by
   ``scripts/plots.py`` from the run on commit 0adca9e.

.. figure:: energy_by_block.png

   Energy an access at tt and code 7 by block, from each block's own supply source, and the energy
   of an idle cycle (energy bench, extracted array, 16 accesses of random data, half writes, every
   read checked). Drawn by ``scripts/plots.py`` from the run on commit 0adca9e.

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
Code 1, the lowest code that the search can keep, must give at least 100 mV at mean - 3 sigma at
every corner (project row split_code1), and code 0 at least 85 mV (split_code0).

In the run on commit 0adca9e code 0 read back without error in the search at every corner, so the
search kept code 1 with its guard step. Code 0 alone gave at least 215 mV at mean - 3 sigma at
every corner, over twice the 100 mV of the bitline_split row, so the trim adds guard rather than
setting the split.

The model of read and write errors is described in the design notes (Read and write error model).
At tt the model bench and the trimmed bench gave the figures below. A read fails if any of its
16 bits does.

.. list-table:: Model at tt, run on commit 0adca9e
   :header-rows: 1

   * - Code
     - Predicted split, smaller of '1' and '0' (mV)
     - Bit failure (trimmed)
     - Read failure (model)
   * - 0
     - 286
     - 3.9e-116
     - 6.2e-115
   * - 1
     - 313
     - 1.2e-135
     - 2.0e-134
   * - 2
     - 340
     - 1.0e-156
     - 1.6e-155
   * - 3
     - 367
     - 2.4e-179
     - 3.9e-178
   * - 4
     - 394
     - 1.9e-203
     - 3.0e-202
   * - 5
     - 421
     - 5.7e-229
     - 9.1e-228
   * - 6
     - 448
     - 7.7e-256
     - 1.2e-254
   * - 7
     - 475
     - 6.0e-284
     - 9.6e-283

The bit failure at code 1 is highest at ss_cold (1.6e-71) and sf_cold (3.6e-74). At code 7 and
ff_hot it is below the smallest double and is printed as 0.

The replay bench runs the same search at 1.2 V and 25 C on the process and passives of each corner,
with the model from 4 cell and 4 offset samples, then reads a column holding '1' and one holding
'0' at the code found at the ends of supply and temperature. It kept code 1 at every corner, and
no read was wrong.

.. list-table:: Split at SAE at code 1 in the replay, run on commit 0adca9e (schematic, mV)
   :header-rows: 1

   * - Supply, temperature
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - 1.08 V, -40 C
     - 363
     - 366
     - 354
     - 321
     - 410
   * - 1.08 V, 125 C
     - 245
     - 255
     - 232
     - 218
     - 275
   * - 1.32 V, -40 C
     - 388
     - 383
     - 380
     - 348
     - 425
   * - 1.32 V, 125 C
     - 276
     - 287
     - 261
     - 249
     - 306

Layout
------

Only the array is drawn, by ``layout/queltra_array.tcl``. With its ring of 68 dummy cells and four
rows of substrate ties it measures 101.7 um by 70.4 um. It is DRC clean and matches its netlist in
LVS (array configuration, run on commit 0adca9e). The periphery has no layout yet, so the macro has
no outline, pin placement or LEF view.

.. figure:: queltra_array.png

   The drawn array (Activ, GatPoly, NWell, Metal1 and Metal2), drawn by ``scripts/picture.py``
   (``make picture``).

Not characterized
-----------------

The following have not been measured or made:

- a Liberty view and its timing arcs, so the macro cannot be timed by a tool
- the minimum clock period and the minimum setup and hold of every input
- the energy an access at the code found (the energy bench holds code 7)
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
     - Run on commit 0adca9e
   * - The gate of N5 is tied to VDD, so the feedback is never cut and a write-0 never completes.
     - ``tests/faults/n5_gate_vdd.patch``
     - write0_nominal, one run at tt
     - caught, write0 gave no write0_ns
   * - The p+ strip of the second row of substrate ties is dropped from the layout script.
     - ``tests/faults/missing_tie_row.patch``
     - drc of the array configuration
     - caught, 18 LU.b violations
   * - The trim-search engine keeps the first code that reads back clean and drops the guard step.
     - ``tests/faults/no_guard_step.patch``
     - logic_bench (trim_rtl)
     - caught, 73 failures
   * - One NMOS of the sense amplifier's latch pair (MXNL) is drawn at half width, which offsets
       the amplifier.
     - ``tests/faults/sense_half_latch_device.patch``
     - predicted_read_z (model)
     - caught, z 3.93 at the kept code against 7.41 (``signoff sim`` of the model bench at tt on a
       patched copy)
