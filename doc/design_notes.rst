Design notes
============

Each design failure met during the first cut of the macro is kept here with its cause and fix.
Figures name the run that made them. "Cell sweep" runs are scratch ngspice decks of one cell with
ideal sources at each corner, run outside CI; their decks are not kept.

Read bump on QB too large
-------------------------
The first cell had N3 at 1 um by 1 um against N1 and N5 at 0.6 um. The cell sweep gave a read bump
on QB of 0.24 V at tt and 0.29 V at ff_hot, above VM2 at the hot corners (about 0.2 V).

Cause: N3 sees the full supply on its gate in a read, so it conducts 50 to 70 uA (cell sweep), and the stack
of N1 and N5 at 0.6 um is too soft for that.

Fix: N1 and N5 went to 2 um, and N3 to 0.6 um by 1.5 um, which keeps the write-0 lift. The bump
fell to 30 to 38 mV over the five corners (cell sweep, candidate E4).

Read of '0' flips the cell at ff_hot
------------------------------------
With N4 at 0.5 um by 0.13 um against N2 at 1 um by 2 um, a read of '0' at ff_hot raised Q to 0.77 V
and the cell flipped (cell sweep).

Cause: the long N2 is a weak pull-down, and the minimum-length N4 fights it.

Fix: N2 became 2 um by 0.7 um (wide for the pull-down, still long enough for a low VM2) with P2 at
0.15 um by 0.7 um, and N4 became 0.4 um by 0.5 um. The Q bump is 57 to 129 mV over the
corners (cell sweep, candidate E4).

'0' read current below the three-stack
--------------------------------------
With N4 at 0.3 um by 0.5 um the '0' read current was 42.1 uA at ss_cold against 43.7 uA through the
three-stack (cell sweep, candidate E), which breaks the rule that the '0' path is at least as strong
as the path the replica copies.

Fix: N4 at 0.4 um. The '0' read current is now 1.24 to 1.50 times the three-stack at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Three-stack (uA)
     - '0' path (uA)
   * - tt
     - 53.3
     - 74.4
   * - ss_cold
     - 43.7
     - 55.3
   * - ff_hot
     - 51.5
     - 77.3
   * - sf_cold
     - 47.7
     - 62.1
   * - fs_hot
     - 31.8
     - 45.7

Replica wordline late by a decoder stage
----------------------------------------
The replica row driver was first selected by RDEN on one of its address inputs, so its wordline
waited for the NAND4 and the select inverter after RDEN rose. It reached 50 % 170 to 260 ps after a
data wordline (column and timer run, scratch deck, all five corners).

Fix: the replica row driver is always selected and takes RDEN on its wordline enable, so its
wordline rises through the same two stages as a data wordline. The lag fell to 14 to 25 ps.

Split at sense enable much larger than planned
----------------------------------------------
The plan budgeted 5 uA of cell current on a 30 fF bitline. The cell gives 32 to 53 uA (cell sweep) on
about 20 fF, so a data bitline falls 100 mV within about 0.16 ns of its wordline, while the replica path
(replica bitline to half supply, detector, three trim stages and the SAE driver) takes 0.54 to
1.05 ns at code 0. At SAE the falling bitline is within 0.08 to 0.52 V of ground (column and timer
run, code 0). The split rows are met with a wide margin, and the sense amplifier sees an almost full
swing, but the trim steps (about 50 ps at tt) add delay rather than needed split. The access time
is set by the timer's gate delays, not by the bitline.

This is recorded rather than fixed in the first cut. A weaker read path would bring the replica
back into control of the split, but N3 also sets the write-0 time, so the choice waits for the
trim search and the model.

Sense amplifier offset of a StrongARM latch
-------------------------------------------
A StrongARM latch with NMOS inputs gave an offset sigma of 24 to 35 mV whatever its sizes (offset
bench at tt, several sizings).

Cause: with both inputs near VDD the input pair runs at a high overdrive, so its gain before
regeneration is below one, and the cross-coupled pair's mismatch dominates.

Fix: a double-tail latch, whose second stage's offset is divided by the first stage's gain, with a
weak tail on SAE. Sigma is now 9.6 to 12.9 mV at four corners but 23.0 mV at ff_hot (offset bench,
30 samples each, first attempt). The bisection first started from +-60 mV, which is only 2.6 sigma
at ff_hot, so it now starts from +-150 mV. The ff_hot figure is then 22.8 mV with one sample at
-59.3 mV. The row stays on the pending list.

Output latch offset from its pull-ups
-------------------------------------
PMOS pull-ups in the output latch gated from the amplifier outputs gave a -4.9 mV offset with no
mismatch at all (offset bench at tt, no mismatch), depending on the data the latch held. They were removed, and the latch is set and
cleared by NMOS stacks only while LATCH is high.

Wordline enable through the access flip-flop
--------------------------------------------
The first control raised WLEN through the access flip-flop, 0.42 ns after CLK at tt, over the
0.35 ns budget for CLK to registered controls. WLEN and RDEN now come two gates from CLK, gated by
the latched enable and an armed latch: 0.15 ns at tt and 0.24 ns at ss_cold (ctrl bench).

Whole-macro simulation rate
---------------------------
The first four-access run of the macro at tt (4,381 PSP transistors with the bench) took 13 min
40 s, about 2 min a clock cycle, with ``method=gear reltol=1e-4`` and the default sparse solver.
A 35 ns cut of the same deck needed 2,436 iterations with reltol at 1e-3, at about 66 ms an
iteration, three times the device evaluation alone.

Fix: ``reltol=1e-3`` and the KLU solver, for all simulations. The 35 ns cut fell from 160 s to 63 s
with the same iterations, and the four-access run to 2 min 18 s. Against the reltol=1e-4 run the
worst read access moved from 1.829 ns to 1.764 ns (3.6 %). KLU is known to break .noise in this
ngspice, so a bench that needs .noise must be checked when it is added.

Empty sequence file from the macro decks
----------------------------------------
``shell echo march > sequence.txt`` in a .control block left the file empty, because ngspice takes
the redirection for itself. The decks now use ngspice's own ``echo``.

Timestep too small with gear at reltol 1e-3
-------------------------------------------
One write1 sample at ff_hot (seed 20) stopped with "Timestep too small" at 28.2 ns in the CLK input
buffer with ``method=gear reltol=1e-3``, with and without KLU. The same sample ran with gear at
reltol 1e-4 and with the default trapezoidal method at reltol 1e-3. The options are now
``reltol=1e-3 klu`` for every simulation, and all 20 ff_hot samples of write1 run
(``signoff sim signoff/queltra.toml write1 --corner ff_hot --samples 20``).

Energy of zero passed its row
-----------------------------
The first energy run (energy bench at tt) printed 0 pJ, which met the 3 pJ row. The macro was still on the bench's shared
supply node, because an edit meant to give it its own source missed the instance line, so the
macro's source carried no current. The macro now has its own source, and the energy deck prints
energy_pj only when that source has delivered charge, so a supply that carries nothing leaves the
figure unmeasured.

Energy per access over the row
------------------------------
The energy bench gave 4.02 pJ an access at tt (``signoff sim signoff/queltra.toml energy --corner tt``) against the 3 pJ row. The 12 load cells on the
replica wordline had their bitlines at VDD, so each cell holding a '1' conducted through N3, N1 and
N5 for the whole replica pulse. Their bitlines now sit at VSS, but the figure moved to 4.10 pJ, so
that path was not the cause. A run of the energy deck with one supply source for each block (scratch
copy, tt) gave, for each access: control 2.19 pJ, columns 1.11 pJ, decoder 0.35 pJ, replica
0.22 pJ, timer 0.14 pJ and array 0.09 pJ. The control alone, in its own bench with a separate
supply, draws 1.1 pJ in an idle clock cycle and 2.3 pJ in an access, against 0.5 pJ in the plan.
Its 22 input latches are opened every cycle and follow the inputs, and its delay chains switch in
every access. The row stays on the pending list.

Trimmed deck slower than the march
----------------------------------
The first trimmed command wrote ``.option method=gear reltol=1e-4`` into its own deck, after the
header that carries the project's options, so it ran with the tighter tolerance and without KLU.
Four accesses took 7 min 42 s at tt against 2 min 18 s for the march deck, and the full
backgrounds sequence did not finish inside 40 minutes. The line was removed, so the command runs
with the same options as every other bench.

Project rows with samples ran at tt only
----------------------------------------
The write1 rows were first written with ``samples = 20`` and no corner list. A row with samples
runs its mismatch at the typical corner unless it names its corners, so the whole run on commit
b19b830 judged them at tt alone. The rows now list all five corners, and the other four were run
once with ``signoff sim signoff/queltra.toml write1 --corner ss_cold,ff_hot,sf_cold,fs_hot
--samples 20``, where every row is met (worst margin 1.09 ns at ff_hot).

Write driver lets go before FB rises
------------------------------------
The plan ends a write with the wordline falling, then FB rising, then the write driver letting go,
then precharge. The write driver's enable is WREN through two small inverters in the precharge cell,
and FB is WREN through the row driver's NAND2, so the two race. The write1 bench now prints both
gaps. The driver lets go 58 to 106 ps before FB rises and 0.30 to 0.39 ns before precharge returns
(``signoff sim signoff/queltra.toml write1 --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0``).
The cell is not at risk, because its wordline is down at least 0.28 ns before either event, but the
order is not the plan's. Skewing the two inverters (weak, long devices on the releasing edges)
moved the release after FB, but the gap from FB to precharge is only 0.29 to 0.37 ns, and at
0.4 um the release landed 4 ps after precharge at fs_hot. The fix needs a longer gap from WREN to
PREB in the control as well, and stays on the pending list.

A failed measure printed a stale figure
---------------------------------------
The write0 deck moved its measures into a .control block so that the run can stop once the cell
is written. With a stand-in cell whose Q never falls (``tests/cases/write0_stuck_cell.spice``),
the deck still printed ``write0_ns = 0.528``, which was the FB-to-wordline time of the line
before. A failed meas leaves its vector undefined, the ``let`` that used it failed, and ``echo``
printed the value left from the line before.

Fix: every meas in a .control block starts from -1 and its figure is echoed only when it is
positive. The known-answer test of the write0 deck now checks both cases (``test_bench_decks``).

Idle leakage from a short transient
-----------------------------------
The first cell bench took the leakage of an idle cell 2 us into a transient started from
``.ic``. At ss_cold it gave 10.6 nA from the supply of a cell holding '1', against 13 pA from the
operating point (``signoff sim signoff/queltra.toml cell --corner ss_cold``). Cold junctions and
the cut-off stack settle over milliseconds, so the transient still carried their charging current.
The idle cells now take their currents from the operating point with ``.nodeset`` on Q and QB, and
the read figures stay in a 5 ns transient.
