Queltra tester procedure
========================

The sense-enable delay of every part is set once, on the tester, by the production trim. A search
steps the code on TRIM[2:0] up from 0, writes and reads back the checkerboard and its inverse at
each code, and keeps the first code with no error plus one guard step. The tester then passes the
part with its code, passes it with a flag when no guard step was left, or rejects it. The code is
found at one supply and temperature and is kept for the whole range in use.

The search is made by the trim-search engine (Trim-search engine reference, module queltra_trim),
which drives the macro's ports on the tester. Its bench runs it in Icarus against a behavioural
macro whose reads fail with the model's probability. The sequence below is the engine's, written at
the macro's ports, so a tester pattern typed from it makes the same accesses in the same order.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - VDD
     - 1.2 V
   * - Temperature
     - 25 C
   * - CLK, CEN, WEN, A[3:0] and D[15:0]
     - As the benches apply them (Queltra datasheet, Timing as tested)
   * - TRIM[2:0]
     - Changed only while CEN is high, with at least one clock cycle with CEN high before the next
       access
   * - Read compare
     - Each Q bit at the next rising edge of CLK, 10 ns after the edge that started the read

The benches hold TRIM[2:0] constant for a whole run, so a change of code during an access is not
characterized, and the procedure changes it only between accesses. The trim compares data only and
does not time the outputs.

Test sequence
-------------

The engine runs 64 accesses at each code:

#. Write the checkerboard to words 0 to 15 in ascending order. An even word holds 0x5555 and an odd
   word 0xAAAA.
#. Read words 0 to 15 in ascending order and expect the checkerboard.
#. Write the inverse of the checkerboard to words 0 to 15 in ascending order.
#. Read words 15 to 0 in descending order and expect the inverse.

Every Q bit changes from one read to the next, also from one code to the next, so an output that
keeps the previous read's value fails. A code passes when all 32 reads return the expected word.
The macro benches run the same words in another order, each word read and then overwritten with its
inverse.

Production trim
---------------

#. Power the part at 1.2 V and 25 C and run the 10 ns clock. Hold rst_n low for at least one
   clock cycle, then release it. The engine then holds CEN and WEN high and TRIM at 7.
#. Pulse start high for one rising edge of clk.
#. The engine sets TRIM to 0 and holds CEN high for one more clock cycle, then runs the test
   sequence. If a read was wrong and the code is below 7, it raises the code by one, holds CEN high
   for one cycle, and runs the sequence again. TRIM therefore changes only between two rising edges
   that both see CEN high, as the conditions above ask, and trim_rtl fails any search that breaks
   this.
#. Wait for done, at most 540 clock cycles (5.4 us) after the edge that sampled start. A code takes
   67 cycles: the settling cycle, the 64 accesses and two in which the reads are judged.
#. Read outcome[1:0] and code[2:0], and act on the table below. The engine keeps driving the kept
   code on TRIM. Log the kept code and the outcome.

.. list-table:: Outcomes
   :header-rows: 1
   :widths: 20 18 22 40

   * - Outcome
     - First passing code
     - code[2:0]
     - Result
   * - 0, guarded
     - 0 to 6
     - First passing code + 1
     - Pass
   * - 1, unguarded
     - 7
     - 7
     - Pass, flagged
   * - 2, rejected
     - none
     - 7, not used
     - Reject

A part that first passes at code 7 has no higher code for its guard step. It passes at code 7, and
its flag is logged with its result, because it runs without the margin that the guard step gives
every other part. A part on which no code passes is rejected. Its outcome is kept apart from the
code-7 flag, so that a part that cannot be read is never taken for a slow one (Design review,
finding S3).

The kept code is not run again. The sense-enable delay rises with every code (the project's
trim_step and trim_step_split rows ask for at least 45 ps and 45 mV of split a step), so the split
at the kept code is at least that of the first passing code plus one step. In the column bench of
the whole run on commit 1246dd9 the smallest step is 53 to 96 ps of delay and 59 to 85 mV of
bitline split without mismatch over the five corners. Code 7 gives at least 100 mV on the bitlines
at mean - 3 sigma with the replica and timer mismatched (project row split_code7), so a part that
first passes at code 7 still reads with margin.

Code 0 gives less split at the sense latch's inputs than the model needs at every corner (project
row latch_code0, at most 37 mV). That need is for a read whose failure is drawn afresh on every
read. A part reads right wherever each column's latch split exceeds that column's own fixed offset,
so a part may read every word right at code 0 and keep code 1. The macro has not been run at
code 1 (Queltra datasheet, Not characterized).

What has been run
-----------------

The engine has run this procedure in simulation only, never on a part. Its bench trim_rtl runs 75
searches in Icarus against a behavioural macro and covers the three outcomes (rows logic_bench and
logic_reset). At every corner the trimmed bench runs one search against a behavioural macro whose
bits fail with the model's probability at that corner, and then reads the transistor macro, with
its extracted array, at the code found. The replay bench keeps the code that the engine finds
against the model at 1.2 V and 25 C and reads the column, timer and sense amplifiers of each
process with it at 1.08 and 1.32 V, -40 and 125 C. The engine has not driven the transistor macro itself, because a
macro run of a whole search (up to 540 cycles) would cost about eight times a trimmed run.
