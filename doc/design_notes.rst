Design notes
============

Each design failure met in the macro is kept here with its cause and fix. Figures of the present
design name the bench and run that made them. Figures of earlier candidates come from "cell sweep"
runs, scratch ngspice decks of one cell with ideal sources at each corner, whose decks were not
kept because the candidates were dropped. The cell bench (``benches/cell.sp``) now makes the
present cell's figures.

Read bump on QB too large
-------------------------
The first cell had N3 at 1 um by 1 um against N1 and N5 at 0.6 um. The cell sweep gave a read bump
on QB of 0.24 V at tt and 0.29 V at ff_hot, above VM2 at the hot corners (about 0.2 V).

Cause: N3 sees the full supply on its gate in a read, so it conducts 50 to 70 uA (cell sweep), and the stack
of N1 and N5 at 0.6 um is too soft for that.

Fix: N1 and N5 went to 2 um, and N3 to 0.6 um by 1.5 um, which keeps the write-0 lift. The bump
is 29.8 to 38.1 mV over the five corners (cell bench, read_bump row).

Read of '0' flips the cell at ff_hot
------------------------------------
With N4 at 0.5 um by 0.13 um against N2 at 1 um by 2 um, a read of '0' at ff_hot raised Q to 0.77 V
and the cell flipped (cell sweep).

Cause: the long N2 is a weak pull-down, and the minimum-length N4 fights it.

Fix: N2 became 2 um by 0.7 um (wide for the pull-down, still long enough for a low VM2) with P2 at
0.15 um by 0.7 um, and N4 became 0.4 um by 0.5 um. The Q bump is 55 to 125 mV over the
corners (cell bench, read0_bump_mv).

'0' read current below the three-stack
--------------------------------------
With N4 at 0.3 um by 0.5 um the '0' read current was 42.1 uA at ss_cold against 43.7 uA through the
three-stack (cell sweep, candidate E), which breaks the rule that the '0' path is at least as strong
as the path the replica copies.

Fix: N4 at 0.4 um. The '0' read current is now 1.27 to 1.51 times the three-stack at every
corner (cell bench, ``signoff sim signoff/queltra.toml cell --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``,
held by the read_paths row):

.. list-table::
   :header-rows: 1

   * - Corner
     - Three-stack (uA)
     - '0' path (uA)
   * - tt
     - 53.3
     - 74.8
   * - ss_cold
     - 43.7
     - 55.5
   * - ff_hot
     - 51.5
     - 78.0
   * - sf_cold
     - 47.7
     - 62.2
   * - fs_hot
     - 31.7
     - 47.1

Replica wordline late by a decoder stage
----------------------------------------
The replica row driver was first selected by RDEN on one of its address inputs, so its wordline
waited for the NAND4 and the select inverter after RDEN rose. It reached 50 % 170 to 260 ps after a
data wordline (column and timer run, scratch deck, all five corners).

Fix: the replica row driver is always selected and takes RDEN on its wordline enable, so its
wordline rises through the same two stages as a data wordline. The lag fell to 14 to 25 ps.

Split at sense enable much larger than planned
----------------------------------------------
The plan budgeted 5 uA of cell current on a 30 fF bitline. The cell gives 31.7 to 53.3 uA (cell
bench, ``signoff sim signoff/queltra.toml cell --corner tt,ss_cold,ff_hot,sf_cold,fs_hot``), so a
data bitline falls 100 mV within 0.15 to 0.24 ns of its wordline on the extracted array (array
configuration, split_time_one). The first timer put six NAND2 stages and two inverters after the
replica detector at every code, and the split at SAE was close to a full swing.

Fix: the timer was rebuilt. A detector inverter on RBLB drives a two-stage SAE driver, each code
adds one 24 fF MIM step on the detector's node through a switch, and all 16 replica cells fire
(k = 16). Three things stood in the way on the way there:

- With 16 cells on, the replica wordline couples through 16 long N3 gates and lifts RBLB to 1.71 V
  at tt, so RBLB reaches half supply about 155 ps after the data wordline. A data bitline gets the
  same kick for each cell, so tracking holds, but code 0 cannot come earlier with k at its limit.
- A detector of 1 um by 0.2 um and drivers of 2/1 and 8/4 um took 60 to 80 ps a stage, and code 0
  came 0.36 ns after the wordline at tt. Larger devices brought it to 0.32 ns.
- With a 0.3 um reset device the 170 fF of steps on the detector's node did not discharge during
  precharge, and SAE stayed high at code 7. A 0.4 um device restores SAE 0.53 to 1.05 ns after PREB
  falls.

Code 0 now gives 245 to 369 mV and code 1 269 to 402 mV at mean minus 3 sigma over 20 samples (column
bench). k cannot go higher, so code 0 stays about three times above the 85 mV that the plan asks
of it, and the trim adds guard rather than setting the split. A lower read wordline or a smaller
N3 would bring code 0 down, at the cost of write-0 margin and access time.

Sense amplifier offset of a StrongARM latch
-------------------------------------------
A StrongARM latch with NMOS inputs gave an offset sigma of 24 to 35 mV whatever its sizes (offset
bench at tt, several sizings), because with both inputs near VDD the input pair runs at a high
overdrive and its gain before regeneration is below one.

A double-tail latch followed. Its sigma was 9.6 to 12.9 mV at four corners and 22.8 mV at ff_hot
(offset bench, 30 samples each). With the bitlines near VDD the input pair leaves saturation once
the integrating nodes fall about 0.35 V, and the difference on those nodes then decays while both
follow the tail down. The second stage is released only when they near the hold devices'
threshold, by which time a 10 mV input has left under 1 mV of difference (scratch deck). A 1 um
tail gave 13.7 mV at ff_hot over 10 samples but doubled the decision time (188 to 369 ps). A
second stage of twice the width and length made it worse (22.7 mV with a 0.6 um tail, 36 mV with
1 um), and a PMOS-input second stage turns on just where the pair leaves saturation.

Fix: an isolated latch. PMOS pass gates let the latch nodes follow BL and BLB until SAE rises, and
a cross-coupled latch (NMOS 2 um by 0.2 um, PMOS 1 um by 0.2 um, tail on SAE) then decides from the
sampled split, so its offset is the latch pair's own mismatch whatever the common mode. Sigma is
8.6 to 9.4 mV at every corner over 30 samples (``signoff sim signoff/queltra.toml offset --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 30``), and a 10 mV input decides in 171 ps at tt and
100 ps at ff_hot, against 240 and 188 ps before.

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
that path was not the cause. The energy bench with one supply source for each block, run on the
first cut's circuits (commit 60d7f65, tt), gave for each access: control 2.20 pJ, columns 1.12 pJ,
decoder 0.35 pJ, replica 0.22 pJ, timer 0.14 pJ and array 0.09 pJ. The control's 22 input latches
were opened every cycle and followed the inputs, and its delay chains switched in every access.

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
In the first cut the write driver let go 58 to 106 ps before FB rose, against the order that the
first plan asked for. The plan now asks only that the wordline's far end is below N3's threshold
before either FB rises or the driver lets go, because a cell whose N3 is off cannot see BLB, and
then that precharge comes last. The write1 bench holds a lone N3-sized device at 100 nA a square
as a node at N3's threshold for the whole run, and times each gap from the wordline crossing it.
The documents had claimed 0.28 ns at least from the wordline to the driver's release, which no
bench measured. A run of the first control at sf_cold without mismatch gave 0.229 ns with the
wordline taken at half supply. With the new control the least gap over 20 samples is 0.279 ns at
ff_hot and 0.431 ns at sf_cold (``signoff sim signoff/queltra.toml write1 --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 20``).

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

Column bench cost
-----------------
The first column bench ran each code from its own operating point, which needed gmin stepping
every time, and took 49 s a run with mismatch (4,297 Newton iterations, 1,926 of them in the eight
operating points). Its 100 runs would have cost about 80 core-minutes of CI. Each code now starts
from ``.ic`` with the lines precharged and the trim sources are stepped with ``alter``, which keeps
the mismatch draw. The mismatch rows moved to a deck of codes 0 and 1 that stops once SAE is up
(column_split, 8 s a run at tt without mismatch), and the sweep of all eight codes runs once a
corner.

Neighbouring bitlines coupled in the drawn array
------------------------------------------------
The first layout ran the bitlines of neighbouring columns 0.34 um apart on Metal2, and 10 fF of a
bitline's 17.4 fF went to the next column, so a falling bitline would drag a floating neighbour
by about 0.6 of its swing. VSS shields on Metal2 at every column edge cut that to 0.36 fF, at the
cost of 23.7 fF of wire a bitline (12.8 fF was estimated) and a cell 0.28 um wider (5.54 um by
3.80 um). The WL contact stack was moved up the N3 gate to bring WL and RWL from 18 fF of coupling
to 5.6 fF, and the pads were mirrored so BL and BLB are within 2.4 % of each other (23.74 and
23.18 fF, ``signoff extract signoff/array.toml queltra_array``).

Dummy cells that drew microamps
-------------------------------
The dummy ring first held every line of its cells at VSS. With FB low, QB had no pull-down and
settled near 0.28 V, where N2 and P2 both conduct, and each dummy drew 2.1 uA (551 nA a bit of
leakage at tt). The dummies now have RWL at VDD, so N4 and N2 hold Q low and P1 holds QB high, and
a dummy leaks 1.0 nA at tt and 35 nA at ff_hot.

Energy per access, second and third attempts
--------------------------------------------
The energy bench now checks every read and prints each block's share from its own supply source.
On the first cut it gave 4.11 pJ at tt: control 2.20, columns 1.12, decoder 0.35, replica 0.22,
timer 0.14 and array 0.09 pJ, with 0.95 pJ in an idle cycle (``signoff sim signoff/queltra.toml
energy --corner tt``, schematic array).

The control was rebuilt. Only the CEN latch opens in every low phase, and the latched CEN gates
the clock of the run state, so an idle cycle draws 0.014 pJ in the control (ctrl bench, tt). The
address and WEN latches open only ahead of an enabled edge and the D latches only ahead of a write.
Five delay cells, run once rising and once falling, time the write pulse in place of nine, and run
on writes only. The decoder was split into four groups of four rows, so WLEN, RDEN and WREN reach
only the selected group, and the precharge devices went from 1, 1.5 and 0.5 um to 0.5, 0.6 and
0.3 um. With the new sense amplifier and timer and the extracted array, the macro draws 3.36 pJ an
access at tt and code 7: control 1.32, columns 1.02, decoder 0.48, replica 0.24, timer 0.22 and
array 0.09 pJ, and 0.72 pJ in an idle cycle (energy bench, tt, commit 86114bb).

The figure stays over the 3 pJ row after three attempts (the replica's load cells, this control,
and the new sense amplifier and timer). A read draws 3.9 pJ and a write 2.8 pJ. In a read the
discharged bitline of each column falls close to ground on 24 fF of extracted wire (the estimate
was 12.8 fF), the replica wordline drives 16 N3 gates, and at code 7 the timer switches all seven
24 fF steps. The group gates moved about 0.1 pJ from the control's supply into the decoder's. The
lever left is a smaller N3 and N4, which lowers the wordline's load and the read current
together, at the cost of write-0 margin, and which changes the cell and its layout.

Group enables shorted to their trunk
------------------------------------
The group lines inside ``queltra_rowgroup`` were first named wlen, rden and wren. SPICE names are
not case-sensitive, so they were the ports WLEN, RDEN and WREN, and every group's inverter drove
the trunk. No wordline rose. They are now wlenrow, rdenrow and wrenrow.

Data latches reopen after a write
---------------------------------
Once precharge returns after a write with WEN still low, the D latches open again and close when
the next access is a read. With inputs that change 0.65 of a period after the edge, a read after a
write cost 1.23 pJ in the control against 0.97 pJ after a read (ctrl bench, tt). With inputs that
change at the falling edge, as in the macro benches, the extra cost goes away at tt. At ff_hot,
where a write ends 4.5 ns after its edge, it remains.

No 7 ns clock
-------------
A 7 ns clock would remove about a quarter of every macro run's time points. The ctrl bench at
``--at period=7n`` fits at tt, ff_hot and sf_cold, but at ss_cold a write ends 7.22 ns after its
edge and the next read is missed, and at fs_hot it ends 6.98 ns after its edge. The pulse must be
2.5 ns at ff_hot and the delay cells are about 1.46 times slower at fs_hot, and about 0.8 ns of FB
lead and 1.3 ns of ordered write end come on top. The benches keep a 10 ns clock.

Replica slower to restore with the smaller precharge
----------------------------------------------------
The replica column is precharged by a queltra_precharge cell, so the smaller pull-ups also slow
the restore of RBLB after all 16 replica cells have discharged it. SAE now falls 0.97 ns after
PREB at tt and 1.54 ns at the slowest corner (column bench at the five corners), against 0.66 and
1.05 ns before. The column bench's window was too short to see it at ss_cold and fs_hot and printed
no restore there, so it now runs 5 ns. A read at ss_cold still ends, SAE included, about 6.3 ns
after its edge, inside the 10 ns clock.

Timestep too small with a 0.2 ns step
-------------------------------------
The macro decks were given a 0.2 ns largest step, which changed the short bench's read access at
tt by 4 ps and cut its run by 11 %. In the whole run on commit 86114bb the march and trimmed decks
at tt both stopped at 439.67 ns, at the falling clock edge where every input changes, with
"Timestep too small" in the kit buffer that drives CLK. The same decks at the four other corners ran
through. The macro decks went back to a 0.1 ns step.

Trimmed failed on a warning
---------------------------
In the same run trimmed at ss_cold simulated every access but failed, because its log check took
the warning "singular matrix" at the operating point, which gmin stepping resolves, for a failed
simulation. Warnings no longer count, while an aborted run, a timestep failure and ngspice's exit
status still do.

Replica on estimated wire loads beside an extracted array
---------------------------------------------------------
Once the macro simulated the extracted array, its data bitlines carried 23.2 to 23.7 fF of wire,
while the replica column and the column benches still carried the 12.8 fF and 16 fF estimates. The
replica then fired early against the data bitlines in the macro, and the column benches no longer
showed the macro's split. Found in the last reading of the change, after the whole run on commit
b4c23b2. The replica and the column benches now carry the extracted loads of a data column and
row. Without mismatch, code 0 gives 210 to 285 mV and code 1 231 to 311 mV, and SAE falls 0.82 to
1.69 ns after PREB (``signoff sim signoff/queltra.toml column column_split --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 0``). The mismatch rows were not rerun before the change
landed.

CI run time over its budget
---------------------------
The whole run on commit b4c23b2 took 371 core-minutes and 2,868 s on 8 cores, against a budget of
200 core-minutes, and would not end within 120 minutes on 2 cores. Trimmed at five corners took
206 core-minutes and the march 44, each 64-access macro run about 41 CPU-minutes. write1 took 43,
offset 25, write0 15, column_split 15 and energy 12.5. That run already had the 64-access march,
kit-inverter Q loads, write0 ending once its cell is written and the N5 fault on a one-run row
(first attempt).

Second attempt, the simulator's options, on the short bench at tt (four accesses in 70 ns, 4,433
Newton iterations with the 0.1 ns step limit):

========================================  ==========  ==============================
Change                                    Iterations  Read access (1.3753 ns before)
========================================  ==========  ==============================
0.5 ns step limit                         3,678       1.3737 ns
1 ns step limit                           3,628       1.3740 ns
0.5 ns, reltol 2e-3                       3,597       not taken
0.5 ns, chgtol 1e-13                      3,844       not taken
0.1 ns, chgtol 1e-13                      3,902       1.4183 ns
0.1 ns, method=gear                       5,228       not taken
0.1 ns, abstol 1e-10, vntol 1e-5          4,338       not taken
0.5 ns, gmin 1e-10 or itl4=6              3,638       1.3737 ns
0.5 ns, schematic array                   3,799       not taken
========================================  ==========  ==============================

With a longer step limit the time points fall (922 to 319) but the iterations stay near 3,600,
so a macro run costs about 500 to 700 iterations an access, set by the switching in it, times
4,400 transistors. The same deck took 36 s a clock cycle in the whole run, with eight runs at once,
against 26 s with four, so the CPU time of a run on 8 busy cores is about 1.4 times that on a quiet
machine. With the 0.5 ns limit the short bench read 2.062 ns against 2.031 ns at ss_cold, and the
energy bench gave 3.390 pJ against 3.384 pJ at tt, but the march at tt stopped with "Timestep too
small" at 219.7 ns, 0.3 ns before a falling clock edge, in the kit buffer that drives CLK
(``signoff sim signoff/queltra.toml march --corner tt``), as the 0.2 ns limit had at 439.67 ns.
``method=gear`` with the 0.5 ns limit took 4,568 iterations on the short bench, more than the
trapezoidal rule with 0.1 ns, and moved read access by 32 ps. The macro decks keep the 0.1 ns
limit.

Third attempt, the cheaper benches. The offset bisection runs over +-100 mV in 12 reads with a
10 ps step in place of +-150 mV in 14 reads with 5 ps, and two sampled runs at tt gave the same
offsets within 12 uV in 40 % of the time. A 20 ps step moved one of them by a halving, and a 50 ps
step moved the split of column_split by 10 to 15 mV, so neither was taken. write1 writes after one
idle cycle in place of two and ends at 30 ns, with every figure the same within 20 fs at tt and
17 % fewer iterations. write1's 0.2 ns step moved the wordline-to-FB gap by 38 ps, so write1 keeps
0.1 ns.

The whole run on commit 0adca9e, which also holds the model, the trim search inside trimmed, the
engine's two benches, the replay and the short bench's code-7 row, took 382.2 core-minutes and
3,061 s on 8 cores. write1 fell from 43 to 38 core-minutes and offset from 25 to 12, while trimmed
with its search took 216 (its block runs and search about 1.2 CPU-minutes a corner), the replay 8,
the short bench 7, trim_flow 2.5 and the model 1.7. The six whole-macro runs are two thirds of the
run, and each costs about 500 to 700 Newton iterations an access over 4,400 PSP transistors, 476
of them in the dummy ring. The budget stays on the pending list after these three attempts.

Fourth attempt, where a macro run spends its time. The short bench at tt with ngspice's
accounting (``rusage all``) took 4,433 Newton iterations and 161 s of analysis, 136 s of it in
loading the devices and 18 s in factoring a matrix of 15,134 equations, so an iteration costs
about 30 ms of PSP evaluation. Counted in 0.25 ns windows over its first 30 ns, a quiet stretch
takes 2 iterations a time point, while for about 5 ns after a write's edge each window takes 25 to
57. The march at tt was then run whole with a larger step limit (one run each, three to five runs
at once on the 8 cores):

=====================  ==========  ===========  ========  ===========
Step limit             Iterations  Time points  Time (s)  Read access
=====================  ==========  ===========  ========  ===========
0.1 ns                 49,623      9,413        1,753     1.3990 ns
0.25 ns                47,055      7,683        1,784     1.3892 ns
0.4 ns                 46,874      7,347        1,783     1.3894 ns
0.5 ns                 -           -            -         "Timestep too small" at 219.7 ns
0.5 ns, ``xmu=0.4``    46,314      7,106        1,757     1.3199 ns
=====================  ==========  ===========  ========  ===========

In a run of 64 accesses the step limit saves at most 7 % of the iterations and none of the time,
because the switching of each access sets both. The 17 % of the short bench came from its three
idle cycles. Damping the trapezoidal rule (``xmu=0.4``) got past the 0.5 ns failure but moved read
access by 79 ps, and a looser truncation error (``trtol`` of 14 and 25 on the short bench) saved 6
and 12 % of the iterations and moved read access by 24 and 26 ps. None was taken. A 7 ns clock
would remove about 30 quiet time points a cycle at 2 iterations each, under a tenth of a march
cycle's 752 iterations.

The locked rows need six macro runs of 64 accesses (trimmed at five corners and the march), the
energy run and the short bench at two corners. At 1,753 s a run the six take 175 core-minutes, and
with energy and short (19 in the run on commit 0adca9e) about 195, before any other bench. The
other benches took about 107 core-minutes in that run, with write1 38, column_split 18, write0 13
and offset 12 the largest.

The whole run on commit 1f8100f was held to 2 cores (``taskset -c 0,1`` around ``.ci/run`` on a
clean clone) and took 7,558 s and 249.7 core-minutes, with the same verdicts and figures as the run
on commit 0adca9e in every row that was compared. With two simulations at once in place of eight, a
macro run took 1,529 to 1,859 s (the march 1,859 s), and the six with energy and short took 183
core-minutes, which leaves 67 for every other bench. The run is 6 minutes over the 120 that CI
allows on 2 cores and 50 core-minutes over the budget. Both are out of reach while a macro run costs
what it does, and the budget stays on the pending list.

Fifth attempt, fewer devices and shorter runs. The control's latch rows, static run state and
write timer take it from 672 devices to 424, and the macro with its bench from 4,212 to 3,964
PSP transistors. The short bench at tt took 4,328 Newton iterations over 69 ns against 4,433 over
70 ns before these changes, and 111 s of analysis against 116 s (81 s against 90 s of it in
loading the devices, one run each on a machine with two other runs). write1 starts from the operating point in the
low phase ahead of its write, with run held low by ``.ic``, and ends at 17 ns in place of 30 ns.
With the new control a run at tt took 1,180 iterations against 1,664 after an idle cycle (1,780
with the old control), and every margin and gap of the two runs is within 15 ps at tt and ff_hot
(scratch runs without mismatch). Every macro run now prints its iterations, stops its clock after the last access and
ends half a period after that access's sample (69 ns for the short bench in place of 70).

The whole run on commit 1246dd9, held to 2 cores on a clean clone with an empty HOME, took 5,619 s
and 181.7 core-minutes and ended SIGNOFF PASS, inside the 100 minutes and about 190 core-minutes of
the budget. The march left CI (function_typical is judged on trimmed at tt), the dummy ring lost
its 476 devices, the control lost 248, the reads end one delay cell and three gates after SAE, and
the macro decks damp the trapezoidal method. The five trimmed macro runs took 40,366 to 43,639 Newton
iterations each, against about 47,000 for the same 64 accesses before, and each trimmed run took
about 22 minutes with two at a time. Against that, the model's block runs grew from 8 cell and 6
offset samples to 30 of each (with a second SAE run in every cell sample), about 4.2 minutes a
build, and the model is built 11 times (trimmed and replay at five corners, the model bench) and
once more for the planted fault.
A run of the same work on all 8 cores (commit c51826c, which changes no bench that a row uses) took
1,835 s and 190.0 core-minutes, 5.6 minutes over the plan's 25-minute aim there (0.6 over the
specification's 30), with a values.csv identical to the 2-core run's.

Read and write error model
--------------------------
The model (``queltra/model.py``) predicts the failure of a read at each trim code from block runs
made inside the bench that uses it, at that bench's corner. The runs are functions of
``queltra/blocks.py``, so that trimmed, model and replay make the same runs.

.. list-table::
   :header-rows: 1

   * - Input
     - Run
     - Samples
   * - Split against time on the bitlines and at the latch's inputs, SAE time and its 10 % point at
       each code
     - ``benches/column.inc`` at codes 0 and 7 without mismatch, each run ended once SAE is up
     - none
   * - Spread of the latch split, and of SAE at codes 1 and 7
     - ``benches/column.inc`` at code 7 to 0.1 ns past SAE, then at code 1 until SAE, with mismatch
       on cells, replica and timer
     - seeds 1 to 30
   * - Offset of the sense amplifier
     - the deck and bisection of the offset bench
     - seeds 1 to 30
   * - Noise of the sense amplifier
     - ``benches/sense_noise.sp``, .noise
     - none
   * - Write-0 inside the real pulse
     - ``benches/write0_pulse.sp``, eight cells of one row writing 0 with the control of the write1
       bench
     - seed 1

Each value is timed from its own wordline: WL for a '1', RWL for a '0'. The bitline split, which the
specification names, is taken at SAE's half swing, and the latch split, which decides the read, at
SAE's 10 % point, where the pass gates start to close. Each code takes its own line through the
points within a quarter of a step of its time (design notes, Model line through the whole window of
the codes). Each sigma is taken at its 95 % upper confidence bound, from the chi-square quantile of
its samples: the spread of the latch split over cell mismatch, the spread of SAE over replica and
timer mismatch times the latch's slope, the offset, and the noise. z is the latch split over their
sum in quadrature, a bit fails with Phi(-z) for the value ('1' or '0') with the lower z, and a read
of 16 bits fails if any bit does. A read fails once in 1e12 at z = 7.41, so the model prints beside
each code the split that 7.41 needs, and past that z it prints the failure only as a bound.

Three choices need recording:

- The offset is taken about zero, not about the sample mean. The amplifier is symmetric, so a
  mean offset is a fault and must count against the split as much as the spread does. With the
  planted fault (MXNL at half width) the model bench at tt gives z 3.93 at the code the search
  keeps, against 10.25 without it.
- The spread of SAE is counted in every bit's z, although the search on each part already sees
  that part's own replica and timer, so the model's probabilities err on the safe side there.
- The noise term is an estimate. ngspice has no periodic noise analysis and its devices are silent
  in transient, so the deck takes the differential noise on the latch nodes with SAE low, where
  they track the bitlines, from .noise integrated from 1 kHz to 1 THz. That is the noise that SAE
  samples. The latch's own noise while it regenerates is not in it. KLU refuses .noise in this
  ngspice ("Noise simulation is not (yet) supported with 'option KLU'"), so the deck selects the
  sparse solver after the options that every run shares, which gave the same result as a run
  without klu. A stand-in amplifier whose latch nodes are the bitlines gives the kT/C of the two
  30 fF loads within 3 % (``tests/test_blocks.py``).

The figures below come from the model bench in the whole run on commit 1246dd9 (tt).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - SAE at code 0 after WL, and the step (ns, ps)
     - 0.175, 71.6
   * - Spread of SAE at code 1 and code 7, upper bounds (ps)
     - 8.6, 18.7
   * - RWL after WL (ns)
     - 0.060
   * - Offset about zero, upper bound of 30 samples (mV)
     - 12.4
   * - Noise (mV)
     - 1.17
   * - Bitline split at codes 0, 1 and 2 (mV)
     - 119.2, 210.5, 301.5
   * - Latch split at codes 0, 1 and 2 (mV)
     - 29.9, 99.7, 175.8
   * - Sigma at codes 0, 1 and 2 (mV)
     - 14.7, 15.8, 17.1
   * - z at codes 0, 1 and 2
     - 2.03, 6.33, 10.25
   * - Latch split that 1e-12 needs at code 2 (mV)
     - 127.1
   * - Read failure at codes 0 and 1, and at code 2
     - 0.29, 2.0e-9, below 1e-12
   * - Code the search keeps against the model
     - 2
   * - Largest error of the model against the column run at codes 0 and 7 (%)
     - 4.5
   * - Write-0: pulse, smallest margin of 8 cells, margin over its spread
     - 2.89 ns, 2.37 ns, 472 sigma


Model split against the macro
-----------------------------
The first trimmed run with the search (``signoff sim signoff/queltra.toml trimmed --corner tt`` on
commit 96b4d24) kept code 1 and read every word right, but the model's split at SAE was 24.0 %
below the macro's, against the 15 % of model_split. Over the 32 reads the macro's mean split at
SAE was 356 mV for a '1' and 643 mV for a '0', where the model gives 271 and 557 mV. Most of the
difference is time. In the macro SAE crosses half supply 0.380 to 0.395 ns after the read's
wordline (trimmed probes), while in the column run that the model is fitted to it does so
0.333 ns after, and 54 ps at the model's 1.16 V/ns for a '1' is about 63 mV. The rest is the
amplifier's kickback that the fitted line leaves out (about 14 mV, see the model's section). The
column run carries the macro's extracted wire loads and 14 cells of row load, and the source of
the 54 ps (the replica and timer slower in the macro, or its wordline faster) is not found yet.

The column run had WLEN and RDEN from bench buffers with 50 fF each, so both rose together and the
data wordline and the replica's rose within 1 ps of each other. In the macro the control drives
WLEN from a NAND3 and RDEN from a NAND2, RDEN carries the replica's gate and three more of the
control's gates, and the ctrl bench at tt has the data wordline 26 ps ahead of the replica's. The
column run now makes both enables with the control's own gates from one fire signal, with the idle
groups' gate inputs and the control's gates on RDEN as loads. The data wordline then leads the
replica's by 37 ps, and SAE comes 0.372 ns after the wordline at code 1 (column bench at tt). The
model bench at tt then gives 312.8 mV for a '1' and 560.0 mV for a '0' at code 1, 12.2 % and
12.9 % below the macro's means above, inside the 15 % of model_split. The column and column_split
splits rise with it, by about 40 mV at code 0. The whole run on commit 0adca9e gave 12.893 % at tt
(trimmed, code 1), and 14.0, 9.5, 8.1 and 17.5 % at ss_cold, ff_hot, sf_cold and fs_hot, where no
row judges it.

Bitlines at minimum spacing from their shields
----------------------------------------------
The first drawn array ran each bitline on Metal2 0.21 um from a grounded shield, which made about
half of its wire load: 23.7 fF on BL and 23.2 fF on BLB, against 12.9 fF with no shield, where a
neighbour's reference line drooped 75 mV (design review of the drawn array).

Fix: each bitline leaves its contact by a Metal1 jog, a via1 and a Metal2 jog, and its column runs
1.185 um from the edge shield and from the VSS column in the middle of the cell. RWL's via1 moved
above its via2, so that RWL's Metal2 pad clears BL's jog, and the WL pad became its mirror image.
BL fell to 17.2 fF and BLB to 14.8 fF (``signoff extract signoff/array.toml queltra_array``), and
the slowest '1' split in the array fell from 241 to 209 ps at fs_hot (array_split, all 32 lines).
BL stays 2.4 fF above BLB, mostly where its column passes over Q's Metal1 strap and where its jog
passes RWL's pad. BL discharges through the '0' path, which carries 1.27 to 1.51 times the
three-stack's current, so BL is the side that can carry more.

Neighbour coupling through the Metal1 pads
------------------------------------------
The first extraction with the bitlines moved in still gave 0.36 fF between neighbouring BLs, as
many as with the shields at minimum spacing, on a line of 16.6 fF in place of 23.7 fF. The
coupling was never in Metal2: the Metal1 pads and jogs of two mirrored columns face each other
0.61 um apart in every row, under a shield that is drawn in Metal2 only.

Fix: a Metal1 shield between the pads, on a via1 to the Metal2 shield above it, with the jogs
raised 0.055 um away from the FB line. BL rose by 0.6 fF and BLB by 0.4 fF, and Magic extracts no
capacitor between neighbouring bitlines any more.
The reference lines no longer fall below their precharged level during the read (array_split at
tt, ss_cold, ff_hot and fs_hot), where they fell up to 4.98 mV at ff_hot before.

A bitline column 1.50 um from the cell's edge in place of 1.285 um gave 17.5 fF, more, because it
runs over more of Q's strap. One at 1.65 um ran into the second FB via position in the left dummy
column and shorted FB to VSS, so extraction failed to match the schematic.

Dummy contact without an endcap
-------------------------------
With the dummies drawn without Activ, their FB gate contact was first tied to VSS by a Metal1 stub
from one side only. drc failed M1.c1 at all 52 such contacts, because a contact with no Metal1
enclosure on three sides has no endcap. The stub now runs 0.05 um past the contact on its far side.

Tie-row fault no longer caught
------------------------------
The planted fault dropped the tie row along the top edge. On the array without dummy Activ it
passed drc (``signoff run signoff/array.toml --only drc`` on a patched copy), because the top
tie row only guarded the dummy row's N+ Activ, and the top real row is 17.8 um from the next tie
row. The fault now drops the p+ strip of the second tie row instead, which leaves the rows beside it
20.4 um from a tie, and drc fails on LU.b.

Replica wordline behind the data wordline after the rebuild
-----------------------------------------------------------
The first replica wordline of the rebuilt read path came from RDEN through an o21ai_1 and an
inv_8. It rose 34 ps after the data wordline at tt (scratch column deck), although it has two
stages against the data row's four, because the o21ai_1's stacked NMOS took 162 ps to pull the
inv_8's 15 um input down.

Fix: RDEN drives the single B1 input of an a21oi_2, the hold term (PREB and RBLB low) takes the
stacked inputs, and two such gates in parallel drive an inv_16. The replica wordline now leads by
about 70 ps at tt. The two gates put 7.4 um of gate on RDEN, and RDEN itself became 17 ps slower in
the column bench, which delays the data RWL by as much.

Clamp on RBLB slows the detector
--------------------------------
Sixteen N3 gates couple the replica wordline's rising edge onto RBLB: with no clamp it rose 0.35 V
above the supply at tt and only started to fall once the wordline was near the top. A PMOS in each
replica cell, gated by the replica wordline, holds RBLB at VDD until the wordline is up. At 1 um a
cell the clamp also fought the cells for longer, and code 0 came 10 ps later at tt (latch split
37.6 mV against 29 mV, scratch column deck); at 0.5 um RBLB peaked at 1.584 V at ff_hot, 66 mV
under the kit's 1.65 V.

Fix: 0.6 um a cell. RBLB peaks at 1.560 V at ff_hot and code 0 gives 28.6 mV at the latch at tt
(column bench).

Trim steps hidden behind their switches
---------------------------------------
Steps of 60 to 80 mV need about 60 ps at tt, three times the first timer's 23 ps. Larger MIM steps
on the detector's node (54 to 150 fF through 0.7 to 1.5 um NMOS switches) gave only 29 to 51 ps a
step at tt, because the switch's resistance with such a capacitor is near 0.3 ns, longer than the
detector's rise, and the capacitor is charged only in part by the time the SAE driver trips.
Wider switches gave larger steps but loaded the detector's node at code 0 with seven junctions and
made code 0 later. Steps on SAEB through PMOS switches did no better (25 ps, then 13 ps a step).
A tapped delay line selected by the code needed four gate levels after the detector, 240 ps at
tt, so code 1 came four steps after code 0.

Fix: a second, slower detector (2 um against 6 um) on RBLB carries the switched 54 fF steps, and an
AOI in the SAE driver's first stage takes the fast detector at code 0 and the slow one at codes 1
to 7. Code 0 sees no switch at all. The steps are 54 to 110 ps and 52 to 90 mV over the five
corners (column bench, trim_step and trim_step_split rows).

Bench read restarted once SAE fell
----------------------------------
With fire ended from SAE through a delay cell alone, the column bench started a second read as
soon as SAE fell after precharge, and at code 7 the run never showed the restore.

Fix: a kit flip-flop clocked by the delayed SAE keeps fire ended, as the control's run state does.

Skew between RDEN and WLEN moves code 0
---------------------------------------
Driving the bench's fire signal with a nand3b_1 in place of the control's nand2_2 moved code 0 by
10 ps at tt (latch split 28.6 to 39.9 mV), because the replica starts from RDEN and the data
wordline from WLEN, and a slower edge on their shared input reaches the two NAND gates at
different times.

Fix: the bench keeps a nand2_2 on the shared input. The control must keep RDEN no later than WLEN
at the start of a read, or code 0 moves towards the model's need.

Glitch count from a measure that fails
--------------------------------------
The column bench first looked for a second crossing of each output with ``meas ... cross=2``. With
no glitch that measure fails, and signoff counted the failure against every figure of the run.

Fix: the crossings are counted with vector arithmetic on the whole trace (q_extra_crossings).

RBLB dips when the replica wordline falls
-----------------------------------------
The replica wordline stays up until precharge, so RBLB is at ground when it falls and the N3
channels' charge pushes RBLB to -0.21 to -0.25 V at every corner (column bench). The clamp turns on
only once the wordline is below VDD minus the PMOS threshold, too late to hold the whole edge. A
1 um clamp gave -0.19 V at ff_hot but cost 10 ps at the read's start.

The dip stays inside the 0.3 V of forward bias that the rblb_dip row allows, and lasts under 0.1 ns.
A clamp gated one stage ahead of the wordline's fall would remove it, at the cost of a short
crowbar through the replica cells at every precharge.

Energy per access, fourth attempt: the control
----------------------------------------------
The control drew 1.33 pJ an access in the ctrl bench at tt (1.05 a read, 1.61 a write). A scratch
copy of that bench gave each group of the control its own supply source (deck not kept): the kit
data latches drew 0.51 pJ a write, the address and WEN latches with their inverters 0.25, the run
state (a kit flip-flop, a clocked latch and two AND gates) 0.18, the five delay cells of the write
pulse 0.30 a write and the path that made LATCH from SAE 0.18 a read. Each kit latch buffers its
own clock twice, and each delay cell has two stages of 0.5 um long devices.

The control was rebuilt around three leaf cells. ``queltra_addrlatch`` and ``queltra_datalatch``
are rows of latches with one clock pair a row, a pass-gate input and a clocked feedback inverter.
The run state is two static set-reset latches of kit NAND and NOR gates. ``queltra_writetimer``
times the write pulse with a 0.15 um by 5 um NMOS that discharges about 10 fF, and a keeper holds
its output until precharge returns. One delay cell ahead of it gives FB its lead, and the same
cell falling after the wordline delays WREN, so a write switches two kit delay cells in place of
six. LATCH rises with RDEN and falls as precharge returns, and a read ends once SAE has passed one
dlygate4sd1. The control has 424 devices in place of 672.

The ctrl bench at tt now gives 0.81 pJ a read, 0.93 pJ a write, 0.87 pJ an access and 0.014 pJ
an idle cycle, and an idle cycle with every input moving draws 0.017 pJ in place of 0.059, as the
closed latches no longer follow their inputs. The same split as above gave the address row with
its lines 0.14 to 0.16 pJ, the data row 0.16 pJ a write, the run state 0.12 to 0.14 pJ, the delay
cell with its two gates 0.09 pJ a write and the timer 0.03 pJ a write. The energy bench at tt and
code 2 gives 2.877 pJ an access: control 0.88, columns 1.01, decoder 0.48, replica 0.25, timer
0.16 and array 0.09 pJ, and 0.019 pJ for an idle cycle (``signoff sim signoff/queltra.toml energy
--corner tt``), with the sense amplifier whose pass gates follow SAE alone.

The timer's NMOS loses current when hot, as N3 does, so its pulse is longest at fs_hot, where
write-1 is slowest. The ctrl bench gives a pulse of 2.98 ns at tt, 3.00 at sf_cold, 3.15 at
ff_hot, 3.50 at ss_cold and 4.38 at fs_hot, against 3.06 to 4.52 ns before. A write ends 4.9 to
7.2 ns after its edge (ff_hot, fs_hot), and BLB is back at 90 % of the supply 2.26 ns before the
next edge at fs_hot. Every write1 row holds at every corner with 20 samples: the write-1 margin at
mean - 3 sigma is 1.02 ns at ff_hot, the shortest pulse 2.86 ns at tt, the wordline leads the
driver's release by 0.317 ns and FB leads precharge by 0.193 ns, both at ff_hot
(``signoff sim signoff/queltra.toml write1 --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --samples 20``).

Write timer that did not trip
-----------------------------
The first timer had its NMOS at 0.15 um by 10 um and 14 fF on its node. In a scratch run at every
corner its output rose 6.04 to 6.61 ns after the start, each time just after the start input fell
at 6 ns. The node had not reached the detector's threshold, and the falling gate pulled it down
through the long device's gate-drain capacitance. At 5 um and about 10 fF the node crosses the
threshold 2.6 to 4.1 ns after the start, rising with the temperature as the device's current falls.

Wordlines up long after SAE in the new control
----------------------------------------------
In the first cut of the new control, the end of a read reset the run latch first, and RDEN fell
only once run had fallen, five gates after the delay cell on SAE. The wordline fell 1.0 ns after
SAE at tt (ctrl bench). RDEN could not take the reset directly, because the reset was released
when RDEN fell and a run latch that had not yet fallen would have set again. The reset is now
released by run itself, so it also enters the gate that holds RDEN, and the wordline falls 0.79 ns
after SAE at tt and 0.59 ns at ff_hot (ctrl bench). In the macro at code 7 it falls 0.84 ns after
SAE at tt and 0.62 ns at ff_hot, and LATCH falls 0.96 and 0.76 ns before SAE (short deck with the
internal nodes saved, scratch runs).

Idle energy that held an access's setup
---------------------------------------
The energy bench printed 0.72 pJ for an idle cycle, while a cycle with CEN high and every input
still draws about 0.02 pJ. Its idle window was the cycle before the first access's edge, where the
first access's inputs change, and the access window started at that edge, so it held 15 setups for
16 accesses. Each access's window now starts where its inputs change, half a period before its
edge, and the idle figure comes from the period before that, when nothing moves. The energy bench
at tt gives 0.019 pJ for the idle cycle.

Model line through the whole window of the codes
------------------------------------------------
With the new read path the model took its split from one straight line through the latch split
between the SAE times of codes 0 and 7. The model bench at tt then gave 84 mV at the latch at code
0, where the column bench measures 28.7 mV, so the search passed code 0 and kept code 1. The latch
split bends upward over its first tens of ps, because the pass gates lag the bitlines, and a '0'
flattens near 500 mV once its PMOS pass gate stops passing the bitline's fall. The next cut fitted
a line around each code's SAE and failed on a falling split at code 7: the window ran past SAE,
where the pass gates close and the latch regenerates.

Fix: each code takes its own line through the points within a quarter of a step of its time, and
the latch's points end at the last code's SAE 10 % point, less 40 ps for the spread of the mismatch
samples' SAE. A time past the end of the points takes the line through the five nearest points.

Latch split judged at SAE's half swing
--------------------------------------
The model first took the latch split at SAE's half swing, while the column bench and the latch
itself see it at SAE's 10 % point, where the pass gates start to close. SAE rises from 10 % to half
swing in 28 ps at code 0 and 45 ps at code 7 at tt, so the model overstated the latch split at code
0 by about half. The model now takes the latch split at the 10 % point, with the rise time of the
nominal runs at codes 0 and 7 and the line between them for the other codes, and gives 29.9 mV at
code 0 against the column bench's 28.7 mV (model bench at tt).

Replica and timer spread taken at code 7
----------------------------------------
The mismatch samples ran at code 7 only, so the spread of SAE that the model added to every code
was that of the slow detector loaded with seven steps: 14.6 ps over 30 samples, 18.7 ps at its
upper bound, which alone made 20 mV of the 24 mV sigma at code 2 and left z at 7.24 there. Each
sample now also runs at code 1 until SAE. The spread is 8.6 ps at code 1 and 18.7 ps at code 7 at
their upper bounds, the model takes the line between them, and z at code 2 is 10.25 (model bench at
tt).

Timestep too small in the clock buffer at sf_cold
--------------------------------------------------
trimmed at sf_cold on the integrated macro stopped with "Timestep too small" at 366.15 ns, 1.15 ns
after a rising clock edge in the middle of a read, with the trouble at the internal node of the
bench's sg13g2_buf_4 on CLK. For 0.8 ns before the stop the clock at the macro's pin moved by
about 10 mV either way at each 60 to 90 ps step, which is the ringing of the trapezoidal method
on a stiff node. The same deck was run again with the trapezoidal method damped (``xmu=0.4``) and
with gear.

The damped run read all 32 words at sf_cold (read access 1.197 ns, 43,187 Newton iterations) and
so did gear, with 56,129 iterations. To see what the damping does to a figure, the short bench at
tt ran with both methods at the benches' 0.1 ns step and at a 20 ps step:

====================  ===========  =====================  ==========
Method                Step limit   Read access, code 7     Iterations
====================  ===========  =====================  ==========
trapezoidal           0.1 ns       1.3961 ns               3,738
trapezoidal           20 ps        1.3585 ns
damped, xmu 0.4       0.1 ns       1.3379 ns               3,521
damped, xmu 0.4       20 ps        1.3489 ns
====================  ===========  =====================  ==========

Fix: the macro decks (trimmed, short, energy, march) damp the trapezoidal method with
``xmu=0.4``. At the 0.1 ns step it lands 21 ps from the fine trapezoidal run, where the undamped
method lands 38 ps from it, and it takes 6 % fewer iterations. The other benches keep the
undamped method.

Model's '0' split low at every corner
-------------------------------------
The model reads the '0' 8 to 17.5 % below the macro while the '1' agrees within about 3 %, and the
first drawn macro recorded 17.5 % at fs_hot. The model now times the '0' from its own read wordline
RWL, and trimmed prints the lag of RWL behind WL in the macro beside the one in the column run that
the model is fitted to (whole run on commit 1246dd9, held to 2 cores):

==========  ===================  ===================  ======================
Corner      RWL lag, macro (ps)  RWL lag, model (ps)  Model below macro, '0'
==========  ===================  ===================  ======================
tt          33.1                 59.7                 9.8 %
ss_cold     51.5                 100.9                13.7 %
ff_hot      19.5                 38.0                 11.1 %
sf_cold     45.8                 71.3                 14.6 %
fs_hot      38.1                 72.9                 16.7 %
==========  ===================  ===================  ======================

Cause: in the column run RWL comes 19 to 49 ps later behind WL than in the macro, and the '0'
bitline falls at about 1.8 mV a ps at tt, so the model starts the '0' too late by the difference, which
is the whole of its error. WLEN and RDEN are driven by the same kit gates in both, so the difference
lies in what else the two enables carry (in the macro the decoder's wires and all four group gates,
and on RDEN the replica's wordline gates). model_split is judged at tt, where it is met.

Fix, not yet made: the column run's enables carry the macro's loads, checked by the RWL lag that
trimmed prints against the column's at every corner.
