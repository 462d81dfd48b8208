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

The macro is not signed off. Its last whole sign-off run ended SIGNOFF OPEN, the energy row is
missed, and the model of read and write errors, the trim search and its engine are not built. Every
figure that has not been measured is marked as not measured.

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

A read raises the addressed row's wordline (WL) and read wordline (RWL) together with the replica
wordline. The 16 replica cells discharge the replica bitline, the timer's detector fires, and the
sense enable (SAE) rises after the delay that TRIM[2:0] adds. The sense amplifier's pass gates close
as SAE rises, so its latch decides on the bitline split alone. The output latch then captures the
decision, the wordlines fall and precharge returns before the next edge. Q keeps the last word read
through writes and idle cycles.

A write first drives FB of the addressed row low, which cuts the feedback of its cells, and drives
every BLB from its write driver (high for a '0', low for a '1'). The wordline rises after FB has
fallen and stays up for a pulse timed by the control's own kit delay cells. It falls below N3's
threshold before FB rises and before the write driver lets go, and precharge returns last.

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
     - 1.05 to 2.02 ns over the corners at code 7, run b4c23b2 (Results)

Read access is taken from CLK at the macro pin crossing half supply to the last crossing of a Q bit
through half supply toward the level sampled 9 ns after the edge. The figure of a run is its
slowest bit over all 32 reads, and no figure is given when any read is wrong.

The minimum clock period and the minimum setup and hold are not measured. The design notes
(No 7 ns clock) give the reason that the benches keep a 10 ns clock.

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
commit b4c23b2, called run b4c23b2 below. It ended SIGNOFF PASS for the drawn array and SIGNOFF
OPEN for the macro. No simulation was run for this document. The figures were read from that run's
stored outputs, and the plots were drawn from them by ``scripts/plots.py`` (``make plots
RUN=folder``), which prints every figure that it draws.

In run b4c23b2 the replica column carried estimated wire loads (12.8 fF on its bitline and 16 fF on
its wordline) while the data columns carried the extracted array's (23.2 to 23.7 fF a bitline), so
the replica fired early against the data bitlines. Later commits gave the replica column and the
column benches the extracted loads of a data column and row. The macro, column and split figures
below are therefore replaced from the next whole run.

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
     - The block's schematic with estimated wire loads
   * - model
     - The Python model of read and write errors, which is not built

The macro figures are at trim code 7, because the trim search is not built. Code 7 gives the
longest sense-enable delay of the eight codes.

.. list-table:: Rows of the specification, run b4c23b2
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
     - met
   * - function_corners
     - 0 errors
     - 0 errors, 32 of 32 reads at each corner
     - every corner
     - extracted array (trimmed)
     - met at code 7
   * - read_access
     - at most 5 ns after trim
     - 2.02 ns
     - ss_cold
     - extracted array (trimmed)
     - met at code 7
   * - bitline_split
     - at least 100 mV after trim
     - 348 mV
     - ff_hot
     - extracted array (trimmed)
     - met at code 7
   * - energy
     - at most 3 pJ at tt
     - 3.36 pJ
     - tt
     - extracted array (energy)
     - missed
   * - model_split
     - within 15 % at tt
     - not measured
     -
     - model
     - model not built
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
     - 9.41 mV
     - ff_hot, 30 samples
     - schematic (offset)
     - met
   * - leakage (stretch)
     - at most 500 pA a bit at ff_hot
     - 91,071 pA
     - ff_hot
     - extracted array (leakage)
     - missed
   * - read_access_stretch
     - at most 4 ns after trim
     - 2.02 ns
     - ss_cold
     - extracted array (trimmed)
     - met at code 7

The rows of the trim-search engine (logic_bench, logic_reset, logic_setup_slack,
logic_hold_slack and logic_route) are not measured, because the engine is not built. The energy
row stays missed after three recorded attempts. The leakage stretch row cannot be met with this
cell, because its long, low-threshold N2, N3 and N4 leak most. Both causes are in the design notes.

.. list-table:: Figures at each corner, run b4c23b2
   :header-rows: 1
   :widths: 30 22 10 10 10 10 10

   * - Figure
     - Bench, source
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - Read access, code 7 (ns)
     - trimmed, extracted array
     - 1.37
     - 2.02
     - 1.05
     - 1.57
     - 1.82
   * - Split at SAE, code 7, smallest of all reads (mV)
     - trimmed, extracted array
     - 473
     - 525
     - 348
     - 413
     - 399
   * - Write pulse, shortest of all writes (ns)
     - trimmed, extracted array
     - 3.44
     - 4.37
     - 3.06
     - 3.74
     - 4.52
   * - Split at SAE, code 0, mean - 3 sigma of 20 samples (mV)
     - column_split, schematic
     - 282
     - 311
     - 222
     - 272
     - 238
   * - Split at SAE, code 1, mean - 3 sigma of 20 samples (mV)
     - column_split, schematic
     - 313
     - 342
     - 246
     - 296
     - 267
   * - Wordline to SAE, code 0 (ns)
     - column, schematic
     - 0.293
     - 0.400
     - 0.252
     - 0.318
     - 0.419
   * - SAE delay step a code (ps)
     - column, schematic
     - 22.2 to 23.4
     - 28.2 to 30.6
     - 18.1 to 18.9
     - 19.0 to 20.0
     - 34.1 to 35.9
   * - SAE to Q, code 1 (ns)
     - column, schematic
     - 0.364
     - 0.607
     - 0.264
     - 0.476
     - 0.467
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
     - 1.05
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
     - 8.84
     - 8.72
     - 9.41
     - 8.64
     - 8.87
   * - Read current of a '1' (uA)
     - cell, schematic cell
     - 53.3
     - 43.7
     - 51.5
     - 47.7
     - 31.7

.. list-table:: Energy at tt, run b4c23b2 (energy bench, extracted array)
   :header-rows: 1

   * - Block
     - Energy an access (pJ)
   * - Control
     - 1.32
   * - Columns
     - 1.02
   * - Decoder
     - 0.478
   * - Replica
     - 0.238
   * - Timer
     - 0.215
   * - Array
     - 0.0886
   * - Total, half writes and half reads of random data
     - 3.36
   * - Idle cycle with CEN high
     - 0.718

.. figure:: read_access.png

   Read access at code 7 at each corner (trimmed bench, extracted array). The bar is the bench's
   figure, and each dot is the slowest bit of one of the 32 reads, timed from the stored Q
   waveforms by the project's read-back code. Drawn by ``scripts/plots.py`` from run b4c23b2.

.. figure:: split_by_code.png

   Split at SAE against the delay from wordline to SAE, codes 0 to 7 from left to right, without
   mismatch (column bench, schematic column with its replica, timer and row group, estimated wire
   loads in this run). Each point is the smaller split of a column reading '1' and one reading
   '0'. The bench prints only the SAE time and the split of each code and keeps no waveform, so the
   plot has one point a code. Drawn by ``scripts/plots.py`` from run b4c23b2.

.. figure:: write0_time.png

   Write-0 time with BLB held high at each corner, 50 mismatch samples each (write0 bench,
   schematic cell on a full bitline with its row and write drivers). The black bar and its label
   give mean + 3 sigma. A sample whose write never completes would be counted as not written. Drawn
   by ``scripts/plots.py`` from run b4c23b2.

.. figure:: read_butterfly.png

   Read butterfly of the schematic cell with both wordlines on and the bitlines at VDD (snm bench),
   50 mismatch samples at tt and at ff_hot, the corner with the smallest margin. Blue is QB with Q
   forced, red is Q with QB forced, and the sample with the smallest margin is drawn bold. Drawn by
   ``scripts/plots.py`` from run b4c23b2.

.. figure:: energy_by_block.png

   Energy an access at tt by block, from each block's own supply source, and the energy of an idle
   cycle (energy bench, extracted array, 16 accesses of random data, half writes, every read
   checked). Drawn by ``scripts/plots.py`` from run b4c23b2.

Trim code
---------

TRIM[2:0] is a binary code. The timer decodes it into a thermometer code that switches one 24 fF
MIM step onto the detector's node for each count, so code 7 switches all seven steps and the delay
rises with every code. In run b4c23b2 the smallest step was 18.1 ps (ff_hot), against the project's
trim_step row of at least 10 ps, and the largest 35.9 ps (fs_hot).

The code of each part is chosen on the tester by the production trim (Queltra tester procedure).
It steps the code up from 0 at 1.2 V and 25 C, writes and reads back the checkerboard and its
inverse at each code, and keeps the first code with no error plus one guard step. A part therefore
leaves test with a code from 1 to 7, or at code 7 flagged without a guard step, or is rejected.
Code 1, the lowest code that the search can keep, must give at least 100 mV at mean - 3 sigma at
every corner (project row split_code1), and code 0 at least 85 mV (split_code0).

In run b4c23b2 code 0 alone gave at least 222 mV at mean - 3 sigma at every corner, over twice the
100 mV of the bitline_split row, so the trim adds guard rather than setting the split. After the
replica and the column benches took the extracted wire loads, the column benches alone gave 210 to
285 mV at code 0 and 231 to 311 mV at code 1 without mismatch (design notes, Replica on estimated
wire loads beside an extracted array), against 249 to 362 mV and 274 to 396 mV in run b4c23b2.

Not measured yet: the code that the search selects, and the read access and split at that code
(trimmed holds code 7), and the selected code replayed at the ends of supply and temperature (the
replay bench is not built).

Layout
------

Only the array is drawn, by ``layout/queltra_array.tcl``. With its ring of 68 dummy cells and four
rows of substrate ties it measures 101.7 um by 70.4 um. It is DRC clean and matches its netlist in
LVS (array configuration, run b4c23b2). The periphery has no layout yet, so the macro has no
outline, pin placement or LEF view.

.. figure:: queltra_array.png

   The drawn array (Activ, GatPoly, NWell, Metal1 and Metal2), drawn by ``scripts/picture.py``
   (``make picture``).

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
     - Run b4c23b2
   * - The gate of N5 is tied to VDD, so the feedback is never cut and a write-0 never completes.
     - ``tests/faults/n5_gate_vdd.patch``
     - write0_nominal, one run at tt
     - caught, write0 gave no write0_ns
   * - The top row of substrate ties is dropped from the layout script.
     - ``tests/faults/missing_tie_row.patch``
     - drc of the array configuration
     - caught, 18 LU.b violations

The circuit fault that must move a figure of the model and the fault in the engine's logic are not
planted, because the model and the engine are not built.
