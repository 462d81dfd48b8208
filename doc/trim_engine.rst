Trim-search engine
==================

The trim-search engine (``rtl/queltra_trim.sv``, module ``queltra_trim``) finds the sense-enable
trim code of one part. It drives the macro's ports directly. After a start it sets TRIM to 0 and
runs 64 accesses: the checkerboard (0x5555 at even addresses, 0xAAAA at odd ones) is written to
words 0 to 15, read back in the same order, overwritten with its inverse in the same order, and the
inverse is read back from word 15 down to word 0. Every read is compared with the word written. If
any bit of any read was wrong, TRIM steps up by one and the 64 accesses run again. The first code
at which all 32 reads were right is kept and one guard step is added, so a part that first reads
back clean at code 2 is trimmed to 3.

The inverse is read descending so that every Q bit changes from one read to the next, also across
the passes and from one code to the next. A read that never happened cannot then pass on the word
that Q still holds.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - The macro's clock, 10 ns period
   * - rst_n
     - input
     - Reset, active low, asserted asynchronously and released synchronously to clk
   * - start
     - input
     - Starts a search when sampled high at a rising edge while the engine is idle, ignored while busy
   * - busy
     - output
     - High from the rising edge that samples start until the result is ready
   * - done
     - output
     - High once a search has ended, until the next start or reset
   * - code[2:0]
     - output
     - The code under test while busy, the final code once done, 7 after reset
   * - outcome[1:0]
     - output
     - How the search ended (table below), valid while done is high
   * - CEN, WEN, A[3:0], D[15:0], TRIM[2:0]
     - output
     - To the macro's ports of the same names, changed at the falling edge of clk
   * - Q[15:0]
     - input
     - From the macro's Q

.. list-table::
   :header-rows: 1
   :widths: 10 16 12 62

   * - outcome
     - Name
     - code
     - Meaning
   * - 0
     - guarded
     - 1 to 7
     - The first clean code plus one guard step
   * - 1
     - unguarded
     - 7
     - Only code 7 read back clean, so no guard step is left
   * - 2
     - rejected
     - 7
     - No code read back clean, and the tester must reject the part

After reset TRIM is 7, CEN and WEN are high, and A and D are 0. The engine holds TRIM at the final
code after a search. A chip that uses the macro between searches needs a multiplexer ahead of its
ports, which is not part of this block.

Timing
------

The macro inputs leave falling-edge registers, so they are set up half a period ahead of the rising
edge that starts the access, as in the macro benches. D carries the expected word on reads as well,
and the macro ignores it there. The macro's Q of a read is sampled at the next rising edge, which
leaves the specification's 5 ns read access within the period, and Q holds until the next read.

A code takes 67 cycles: one with CEN high in which TRIM settles, the 64 accesses, one cycle in
which the last read is compared, and one in which the code is judged. TRIM takes a new code at the
falling edge after the code is chosen, while CEN is high, and the next rising edge still sees CEN
high, so the timer has a whole cycle to settle before the first access at that code. A whole
search takes at most 540 cycles (5.4 us at 10 ns) from the edge that samples start to done.

Python call
-----------

``queltra.engine.search(probabilities, seed, folder)`` runs one search in Icarus against the
behavioural macro, inside ``folder``. ``probabilities`` holds eight numbers, the probability that a
read bit fails at each code. ``seed`` is an integer from 0 to 2^64 - 1. It returns
``Search(code, outcome, errors)``, where ``outcome`` is ``"guarded"``, ``"unguarded"`` or
``"rejected"`` and ``errors`` holds the number of wrong bits read at each code tried. A missing
simulator, a compile error, a crashed run or output that does not fit the result raises
``EngineError``, and probabilities or a seed out of range raise ``ValueError``.

The behavioural macro (``benches/queltra_behav.sv``) stores what is written and inverts each bit
of a read with the probability given for the present TRIM code. Its draws come from a splitmix64
generator seeded by ``+seed``, so a seed gives the same errors in every run. The probabilities are
given as ``+p_bit0`` to ``+p_bit7``. Writes always succeed, and Q changes 2 ns after the edge. The
macro counts every input change while the clock is high or less than 2 ns before a rising edge,
and every access with an unknown input.

Verification
------------

The bench ``trim_rtl`` (``benches/trim_rtl.sv``, run by ``benches/trim_rtl.py``) runs 75 searches
against the behavioural macro. At every access it checks the operation, address, write data and
TRIM against the sequence above, and that a new code starts only after the last one read back with
errors. It fails any change of TRIM that is not between two rising edges that both see CEN high. At the end of each search it derives the expected code and outcome from the errors that the
macro made, compares the engine's result and TRIM with them, and checks that 32 reads were made at
every code tried. It prints ``failures`` (checks that failed) and ``unknown_outputs`` (samples
taken 1 ns after every clock edge, from the first reset on, in which an output of the engine was X
or Z).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cases
     - Set for
   * - Codes clean from 0, from 2, from 6
     - code 1, 3 and 7, guarded
   * - Clean only at code 7
     - code 7, unguarded
   * - Clean at no code
     - code 7, rejected
   * - Start pulsed again while busy
     - the search runs on undisturbed
   * - Errors in one bit alone (16 cases) and in one read alone (32 cases)
     - code 2, guarded, so that every bit and every read is compared
   * - One wrong bit in 512 on average at every code, 12 seeds
     - the result that the macro's errors give
   * - Probabilities falling from 0.3 at code 0 to 1e-12 at code 7, 8 seeds
     - the result that the macro's errors give
   * - Reset 150 cycles into a search, then a new search
     - reset state at once, then code 5, guarded

One run of ``signoff sim signoff/queltra.toml trim_rtl --corner tt`` gave ``failures = 0`` and
``unknown_outputs = 0`` (rows logic_bench and logic_reset met) in 4 s of CPU time. The searches
with random errors ended at codes 1 to 5. The routed netlist of the flow below was also run once
through the same bench in Icarus with the kit's cell models, without delays and outside CI, with
the same result.

The planted fault ``tests/faults/no_guard_step.patch`` drops the guard step. With it applied to a
copy, trim_rtl printed ``failures = 73``, so logic_bench fails.

Flow
----

``flow/trim_flow.py`` runs the kit's stock OpenROAD flow scripts (``$FLOW_HOME``, platform
ihp-sg13g2) on the engine alone in a folder under ``build/``, one core, and prints the worst setup
and hold slack over both corners and the router's violations. The run folder is emptied first, and
a failed step or a figure that cannot be read ends the bench with an error.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Setting
     - Value
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C), the platform's SLOW_LIB_FILES and FAST_LIB_FILES
   * - Clock
     - 10 ns, uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - Derate
     - 5 % early and late on every cell and net (in the SDC)
   * - start, rst_n and the result ports
     - 2 ns outside the block
   * - Q
     - valid 5 ns after the edge (the specification's read access), held at least 0.5 ns
   * - Macro inputs
     - 2 ns setup and 1 ns hold at the macro
   * - Loads and drivers
     - 10 fF on every output, sg13g2_buf_4 driving every input
   * - Clock tree
     - CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100, because the Liberty fanout limit of 8 binds the tree
   * - Routing
     - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2 only, without decap cells

The macro has no Liberty view, so the Q and macro-input delays are the project's own budget, and
two of them are assumed rather than measured. The 0.5 ns hold on Q is assumed. The earliest change
of Q that the read-back measured is 0.751 ns after the edge, at ff_hot and the kept code 2
(``signoff sim signoff/queltra.toml trimmed --corner ff_hot``), and the search also runs codes 0 and
1, whose sense enable comes one and two steps earlier (53 ps a step at ff_hot, column bench), so Q
may change from about 0.64 ns there. No bench runs the macro at code 0 at ff_hot. The 2 ns setup
and 1 ns hold at the macro's inputs are assumed as well; the macro's own setup and hold times are
not measured yet (later work, a timing bench and a Liberty view).

One run of ``signoff sim signoff/queltra.toml trim_flow --corner tt`` placed 217 cells besides fill and gave a
setup slack of 1.79 ns (slow corner, the path from a falling-edge D register to its port), a hold
slack of 0.126 ns (fast corner) and no router or antenna violation, so logic_setup_slack,
logic_hold_slack and logic_route are met. It took 2.1 minutes of CPU time. The flow's own figures
are taken from its metrics (``6_report.json`` and ``5_2_route.json``), and signoff does not time
this block itself, because the configuration is of kind models.
