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
     - Column and timer run (scratch, see the design notes) now. The trimmed bench prints
       split_code0_mv and split_code1_mv once the model's column run exists.
   * - R4
     - Precharge inside the FB-low window lifts QB of a cell just written to '1'.
     - breaks function
     - A write ends with WL falling at least 0.28 ns before FB rises and before the write driver
       lets go, and precharge returns last. The driver lets go up to 0.11 ns before FB, against the
       plan's order, which is on the pending list.
     - Now: write1 rows wordline_before_feedback and feedback_before_precharge at every corner,
       20 samples, with the real control. trimmed at ff_hot and fs_hot.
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
     - N3 is long and 0.6 um wide, which gives a lift margin of about 0.35 V over VM2 at ss_cold
       and sf_cold (cell sweep, design notes).
     - Now: write0 at every corner, 50 samples.
   * - R7
     - The read path is slowest hot, not cold.
     - breaks read_access_stretch
     - The three-stack gives well over 5 uA at fs_hot (31.8 uA in the cell sweep, design notes).
     - Now: trimmed at fs_hot and ff_hot.
   * - R8
     - A code found on the tester must hold over supply and temperature.
     - breaks the split in use
     - The replica alone gives the split. Delay steps add guard only.
     - Replay bench (pending).
   * - R9
     - The full-macro runs overrun CI.
     - breaks the run
     - The simulation rate is measured first and the march keeps 96 accesses. Minutes are set for
       each bench.
     - Now: the rate and the CI wall time are recorded in the README.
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
     - Now: design notes record both currents at the five corners.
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
     - Until the trim search exists, trimmed runs at code 7 at every corner.
     - Now: trimmed at code 7.
   * - S3
     - A part that fails at every code cannot be told from one that passes at code 7.
     - ships a dead part
     - The engine gets separate outputs for no passing code and for a missing guard step.
     - Trim-search engine (pending).
   * - S4
     - A fast replica can leave code 1 below 100 mV.
     - breaks the split after trim
     - Code 1 is budgeted with the replica and detector at their 3 sigma fast limit.
     - Replica mismatch run (pending).
