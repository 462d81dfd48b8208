Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked concrete
failing cases through it by hand. A second reading of the plan and the specification added cases
S1 to S4. Each finding, its severity, the fix and the run that covers it are listed below. "Now"
means a bench of this revision runs it. Any other entry names the part that will cover it and is
on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica bitline is never restored, so SAE stays high after the first read and the second
       read returns the first read's data.
     - breaks function
     - The replica column has its own precharge on PREB and its own row driver, so RBLB is restored
       and SAE falls after every read.
     - Now: march at tt reads consecutive words with every bit changing. trimmed at every corner.
   * - R2
     - A write-0 that never completes could still pass write0_time if a short window is printed
       as a time.
     - breaks a binding row
     - The write0 bench holds WL for 20 ns, and an unfinished write leaves write0_ns unmeasured,
       so the row is missed.
     - Now: the planted fault with N5's gate tied to VDD fails write0_time.
   * - R3
     - The search can stop at a code whose split is below 100 mV.
     - breaks bitline_split
     - Code 0 gives at least 85 mV and code 1, the lowest code the search can return, at least
       100 mV at every corner.
     - The fix was replaced by that of G1 and Q2: code 0 now lies below the search's need, and each
       step adds at least 45 mV. Now: column rows latch_code0, trim_step and trim_step_split at every
       corner, column_split row split_code7, and bitline_split on trimmed at the code kept.
   * - R4
     - Precharge inside the FB-low window lifts QB of a cell just written to '1'.
     - breaks function
     - A write ends with WL's far end below N3's threshold before FB rises and before the write
       driver lets go, and precharge returns last. FB and the driver may go in either order.
     - Now: write1 rows wordline_before_feedback, wordline_before_driver,
       feedback_before_precharge and driver_before_precharge at every corner, 20 samples, with
       the real control. trimmed at ff_hot and fs_hot.
   * - R5
     - A write pulse sized at ss_cold is too short where write-0 is slowest.
     - breaks write-0 yield
     - The WL pulse is at least 2.5 ns at every corner and at least the write-0 mean plus
       3 sigma plus 0.5 ns.
     - Now: write1 row write_pulse (at least 2.5 ns, 20 samples) at every corner. trimmed prints
       write_pulse_ns at every corner.
   * - R6
     - Write-0 was budgeted as a static level only, and a slow lift misses 2 ns.
     - breaks write0_time
     - N3 is long and 0.6 um wide, which gives a lift of 0.52 V over VM2 at ss_cold and sf_cold
       (cell bench, write0_margin_mv).
     - Now: write0 at every corner, 50 samples, and the write-0 case of write1 inside the real
       pulse.
   * - R7
     - The read path is slowest hot, not cold.
     - breaks read_access_stretch
     - The three-stack gives well over 5 uA at fs_hot (31.7 uA).
     - Now: cell bench row read_current at every corner, and trimmed at fs_hot and ff_hot.
   * - R8
     - A code found on the tester must hold over supply and temperature.
     - breaks the split in use
     - The replica alone gives the split. Delay steps add guard only.
     - Replay bench, rows replay_split and replay_errors.
   * - R9
     - The full-macro runs overrun CI.
     - breaks the run
     - The simulation rate is measured first, the march runs 64 accesses, and minutes are set for
       each bench.
     - Now: .ci/run prints its wall time and CPU time, and the README records them.
   * - R10
     - A read whose Q does not change cannot be timed and shifts the clock-to-Q measure.
     - breaks the run
     - Reads are ordered so that every Q bit changes, and the read-back counts the reads it
       measured and fails if one is missing.
     - Now: march and trimmed print reads_measured.
   * - R11
     - The '0' read path (N4 and N2) has no budget and no replica.
     - breaks function at the slow end
     - N4 is sized so that the '0' read current exceeds the three-stack at every corner.
     - Now: cell bench row read_paths at every corner.
   * - R12
     - The leakage stretch row is out of reach with this cell.
     - stretch, gates nothing
     - The figure and its cause are recorded.
     - Now: leakage at ff_hot.
   * - S1
     - Write-1 relies on the weak P2 alone to raise Q, and the pulse rule covers write-0 only.
     - breaks write-1 yield
     - The write1 bench writes a '1' with the real control, pulse and end order, and the
       wordline must stay up at least 0.5 ns after Q passes half supply at mean minus 3 sigma.
     - Now: write1 rows write1_margin and write1_held at every corner, 20 samples.
   * - S2
     - Read access at code 7 is required at the slowest corner but never measured.
     - thins read_access
     - The short macro bench reads at code 7 at the two slowest corners, since trimmed reads at the
       code that the search selects.
     - Now: short bench row read_access_code7 at ss_cold and fs_hot.
   * - S3
     - A part that fails at every code cannot be told from one that passes at code 7.
     - ships a dead part
     - The engine gets separate outputs for no passing code and for a missing guard step.
     - Now: the engine's outcome tells rejected from unguarded, and trim_rtl's cases clean only at
       code 7 and clean at no code hold them apart (logic_bench).
   * - S4
     - A fast replica can leave code 1 below 100 mV.
     - breaks the split after trim
     - Code 1 is budgeted with the replica and detector at their 3 sigma fast limit.
     - Now: column_split row split_code7 (code 7 at mean - 3 sigma) with mismatch on the columns,
       replica and timer, 20 samples at every corner, and bitline_split at the code kept.

Review of the first cut
-----------------------

The first cut was read as a designer would at a design review, netlists and benches beside their
figures, with a few short runs at single corners. The revised plan was then read once more by a
reviewer who had no part in it (P1 to P5). Findings F1 to F13 and P1 to P5 follow, in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Data bitlines are 100 mV apart 0.10 to 0.16 ns after the wordline, while six NAND2 stages and
       two inverters (0.43 ns at tt) follow the replica detector at every code. The split at code 0
       is 0.95 V and each 50 ps step adds 40 mV, so the trim cannot set the split and gates set the
       access time.
     - weak design
     - The timer drives SAE from the detector in at most two stages at code 0, and each code adds
       thermometer-coded load on the detector's node. k is raised until code 0 gives 85 mV.
     - column bench at every corner: project rows latch_code0, trim_step and trim_step_split
       (G1 changed the aim from 85 mV at code 0 to code 0 below the search's need).
   * - F2
     - At ff_hot the 0.3 um by 0.3 um tail gives 90 uA, the input pair runs at gm/Id 10.7, and the
       second stage is released with 0.85 mV on the integrating nodes for a 10 mV input. Offset
       sigma is 22.8 mV over 30 samples.
     - breaks sa_offset
     - Longer tail and more area in the second stage at the same drive.
     - offset bench at every corner, 30 samples (sa_offset).
   * - F3
     - 4.10 pJ an access at tt, of which the control draws 2.19 pJ (input latches clocked every
       cycle, D captured on reads, write chain partly running on reads, enables sent to all 16 rows,
       nine delay cells) and the columns 1.11 pJ.
     - breaks energy
     - A budget by block (2.8 pJ) met by the levers of the plan's sequences.
     - energy bench, which prints each block's energy from its own supply source and the energy
       of an idle cycle.
   * - F4
     - The documents blamed the short N1 for the leakage. At ff_hot the long, low-threshold devices
       leak most (N2 93 nA, N3 21.5 nA, N4 22 nA, N1 16 nA).
     - wrong document
     - The leakage cause is restated from per-terminal figures.
     - cell bench, per-terminal leakage of one idle cell holding each value at every corner.
   * - F5
     - A Q that rises 0.9 ns after the clock, falls back at 1.25 ns and settles at 4.45 ns was
       timed at 0.9 ns, so a metastable sense amplifier passed.
     - hides a failure
     - Each bit is timed at its last crossing toward the sampled level before the sample.
     - unit test with a bouncing Q (test_readback).
   * - F6
     - errors = 1, reads_measured = 2 and read_access_ns = 1.5 were printed together.
     - hides a failure
     - No access time and no split are printed when any read is wrong.
     - unit tests in test_readback, and the trimmed bench.
   * - F7
     - The split was abs(BL - BLB), so swapped bitlines still gave 150 mV of margin.
     - hides a failure
     - The split is signed by the bit that the read must return.
     - unit tests with swapped bitlines (test_waveform).
   * - F8
     - The energy bench checked none of its reads, so a macro whose wordline stopped firing drew
       less and passed.
     - hides a failure
     - Every read of the energy sequence is checked, and energy_pj is printed only when all are
       right.
     - energy bench, and unit tests of its post-processing (test_energy).
   * - F9
     - The write's end order was timed on a lumped WL at VDD/2. The documents claimed 0.28 ns from
       WL falling to the driver's release, and a run at sf_cold without mismatch gave 0.229 ns.
     - overstates margin
     - WL's far end is timed at N3's threshold at that corner. FB and the driver may release in
       either order once WL is down, and a row holds WL before the driver.
     - write1 rows at every corner, 20 samples.
   * - F10
     - The write0 bench holds WL for 20 ns, so nothing showed that a '0' survives the real pulse
       and FB rising.
     - gap in coverage
     - A write-0 case in the write1 bench, with the real control and pulse.
     - write1 rows on the write-0 margin and the '0' held, every corner, 20 samples.
   * - F11
     - The arithmetic inside ngspice (energy per access, leakage per bit, the offset bisection, the
       write-0 time) had no test with a known answer.
     - a factor of 2 would pass
     - Known-answer decks under tests/cases, run by pytest through the project's own decks with
       stand-in cells.
     - test_bench_decks and test_energy.
   * - F12
     - About 250 core-minutes, and over 40 minutes of wall time on 8 cores because the march was
       queued last.
     - run does not land
     - Whole-macro rows first in the lock, a 64-access march, inverter Q loads, write0 ending once
       written, faults on one-run rows.
     - .ci/run prints the CPU time beside the wall time, and the README records both. The run on
       commit 1246dd9 held to 2 cores took 5,619 s and 181.7 core-minutes, inside the budget
       (G14).
   * - F13
     - Figures in the documents came from scratch decks that were not kept (one-cell sweeps, the
       column and timer run, the energy split).
     - figures cannot be rerun
     - The cell and column benches, and the energy bench's split by block.
     - cell, column and energy benches.
   * - P1
     - Ending the read wordlines at SAE either saves nothing or costs reads. Cut shorter than the
       amplifier's decision, the floating bitlines lose about 25 mV of split to kickback.
     - breaks reads at ff_hot
     - The wordlines stay up until LATCH has captured the decision. Replaced by the fix of G3, once
       the pass gates isolate the latch at SAE.
     - column_split row latch_kept, and trimmed at every corner.
   * - P2
     - Switching replica cells off gives steps of 4 to 113 ps from k = 8, far from even.
     - guard step of about 10 mV
     - Switched load on the detector's node, thermometer-coded.
     - column bench, SAE time at each code.
   * - P3
     - The selected wordline alone is about 0.27 pJ, and the listed control measures save about
       0.73 pJ, not 0.99.
     - energy row stays missed
     - A 2.8 pJ budget by block, fewer clocked control nodes, and a smaller N3 and N4 in reserve.
     - energy bench per block.
   * - P4
     - The listed levers bring about 250 core-minutes to about 215 before the model's block runs,
       the new benches, the layout checks and the faults.
     - run does not land on 2 cores
     - A 200 core-minute budget with faults on one-run rows and a shorter clock where the
       sequences allow.
     - .ci/run prints the CPU time, and the README records it (ci_budget on the pending list).
   * - P5
     - The specification's own script for LU.b and the wide-metal rules was dropped.
     - the part stays unbuilt
     - Listed as pending with its reason: the kit's deck that signoff's drc runs checks both rules,
       and the project writes no second copy of a check that the sign-off command makes.
     - kit_rule_scripts on the pending list.

Review of the drawn array, the model and the trim
-------------------------------------------------

The macro with its drawn array, model, engine and flow was read as a designer would, with short
runs at single corners beside a whole sign-off run of the same revision (G1 to G16). The revised
plan was read once more by one reviewer (Q1 to Q5). A later reading of the documents against the
engine added D1. Figures of the runs that cover each finding are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - At ss_cold and code 1 the '1' bitline is 100 mV down 0.20 ns after WL, but SAE comes 0.49 ns
       after WL. Code 0 gives 215 mV or more at every corner, so the search keeps code 1 whatever the
       part, even with a 49 mV offset planted in the amplifier.
     - the trim does no work, and access time is lost
     - The replica fires earlier (its bitline's coupling bump clamped, a detector that trips nearer
       VDD, its wordline ahead of the data wordlines), code 0 gives less split at the latch than
       the search needs at tt, and the steps are sized so that the codes straddle the need.
     - column and column_split rows on codes 0 and 7 at every corner; trimmed prints the code kept
       at every corner.
   * - G2
     - LATCH comes 0.26 ns after SAE through a NAND2 and an inverter, so SAE to Q is 0.68 ns at
       ss_cold.
     - costs access time
     - The output latch is transparent from RDEN and closes at the end of the read.
     - read_access at every corner, read_access_code7 on the short bench.
   * - G3
     - The read wordlines stay up 1.1 to 2.4 ns after SAE, so one line of every column reaches
       ground on every read.
     - costs energy and cycle time
     - The amplifier's pass gates isolate its latch at SAE, and the read wordlines fall one delay
       cell and three gates after SAE.
     - column_split prints the split the latch keeps at every corner; energy bench.
   * - G4
     - RBLB peaks at 1.765 V and dips to -0.482 V at ff_hot, over the 1.65 V that the kit's
       process specification allows on a thin-oxide gate at 125 C, with the replica's junctions
       forward-biased.
     - reliability
     - RBLB is held inside the rails, and every bitline's peak and dip is printed.
     - column rows on the peak and dip of RBLB and the data bitlines at every corner.
   * - G5
     - The rows judge the bitline split, while the latch sees 60 to 70 % of it through the pass
       gates.
     - overstates margin once SAE moves earlier
     - The column bench prints the split at the latch's inputs beside the bitline split, and the
       model judges the latch's split. bitline_split stays on the bitlines.
     - column bench; model bench (latch_split_code*_mv).
   * - G6
     - Energy is taken at code 7, and the idle figure holds the first access's setup.
     - wrong figures
     - Energy at the code the search keeps at tt, each access's window from its first input
       change, idle energy from a quiet cycle.
     - energy bench.
   * - G7
     - The sense amplifiers draw 21 to 30 uA through every write, because their pass gates stay
       open while BLB is driven low.
     - costs energy
     - A PMOS on WREN in series with each pass gate cuts the amplifier from its bitlines while WREN
       is high, and precharge restores its inputs once WREN falls.
     - energy bench per block.
   * - G8
     - The Metal2 shields at minimum spacing make half of each bitline's load.
     - costs energy
     - The bitlines are spaced from their shields, with Metal1 shields between neighbouring
       columns' pads (BL 17.2 fF and BLB 14.8 fF, from 23.7 and 23.2 fF).
     - array configuration (pex, array_split, reference_droop); energy bench.
   * - G9
     - The control's 21 kit latches are 378 of its 672 devices and its largest energy cost.
     - costs energy and run time
     - Latch rows as leaf cells with one clock pair each, a static run state and a write timer in
       place of five delay cells (424 control devices, from 672).
     - energy bench per block.
   * - G10
     - The model's 2e-134 at code 1 came from 8 cell and 6 offset samples, with no bound on their
       sigmas and no replica or timer mismatch.
     - misleading figure
     - 30 samples for each sigma, each taken at its 95 % upper confidence bound, the replica and
       timer spread added to t_SAE, and z with the split that a 1e-12 read needs printed beside
       each probability. Beyond that z the probability is printed as a bound.
     - model bench (predicted_read_z) and its unit tests.
   * - G11
     - The model reads 17.5 % low for a '0' at fs_hot, and the recorded cause cannot explain it.
     - model off at one corner
     - The '0' is fitted from its own read wordline, RWL, and both wordlines are probed.
     - trimmed prints model_split_error_pct at every corner; the cause is in the design notes.
   * - G12
     - The engine changes TRIM at the falling edge where CEN falls, 5 ns before an access.
     - breaks the tester procedure
     - A settling cycle with CEN high follows every code step, the first included.
     - trim_rtl fails any TRIM change that is not between two rising edges with CEN high.
   * - G13
     - array_split times only column 15, beside the dummy column, so it cannot see coupling
       between columns.
     - blind check
     - Two checkerboard rows are read and all 32 lines are timed, and the worst column and the
       reference line's droop are printed.
     - array configuration.
   * - G14
     - CI took 44 minutes on 8 cores and 126 minutes on 2.
     - the run may not land
     - function_typical judged on trimmed (the march leaves CI), every macro run prints its Newton
       iterations, the dummy ring holds no devices, and fewer control devices.
     - .ci/run prints its wall and CPU time; the README records both.
   * - G15
     - The macro's timing as a user needs it is not measured, and the engine's constraints
       assume how long Q holds after an edge.
     - a user cannot time the macro
     - The read-back prints the earliest change of Q after each edge, which the engine's
       constraints take. Setup, hold and the minimum period stay later work.
     - trimmed (q_earliest_ns); a timing bench is later work.
   * - G16
     - The drawn array leaves the chip's fill free to change its loads, its row-line pins stop
       short of the edge, and column 0's BL carries FB's via stacks.
     - area and integration
     - Pins on the array's edge, FB's stacks in the dummy column, and a fill blockage over the
       array. A smaller cell is later work.
     - array configuration (drc, lvs, pex).
   * - Q1
     - A replica wordline one stage ahead still leaves 0.37 ns from WL to SAE at ss_cold, and code
       1 gives 267 to 276 mV.
     - the trim does no work
     - The rest comes from the replica side, as in G1.
     - column bench at every corner.
   * - Q2
     - Once code 0 is below the need, one 22 mV step leaves the kept code near 87 to 109 mV, and
       61 to 85 mV at 1.08 V and 125 C.
     - breaks bitline_split and replay_split
     - Steps of about 60 to 80 mV of split.
     - column trim_step row; replay at every process.
   * - Q3
     - Pass gates that follow RDEN leave the latch holding its last decision, which pulls the next
       read's bitline 0.25 to 0.35 V the wrong way.
     - breaks reads
     - The pass gates close during writes and reopen with precharge.
     - trimmed at every corner (every bit flips on every read).
   * - Q4
     - The listed energy levers save 0.50 to 0.81 pJ where 0.91 pJ was needed.
     - energy row at risk
     - Budget of 2.75 pJ with about 0.25 pJ more from the control's sequencer.
     - energy bench per block.
   * - Q5
     - A 0.25 ns step limit takes fewer iterations but more time, and a second energy run pushes
       the 2-core run to about 102 minutes.
     - CI budget at risk
     - The step limit is dropped as a lever, and energy has one run, at the code kept.
     - .ci/run on 2 cores and on 8.
   * - D1
     - The tester procedure gave the benches' access order, not the engine's, and the documents said
       a typical part fails code 0.
     - misleading documents
     - The engine's order, and code 1 listed as not run.
     - trim_rtl checks the order.
