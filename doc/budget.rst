Budget
======

CI must end within 60 minutes on two cores. ``make test`` runs the steps that
do not wait for each other side by side on the cores that it may use: the
views are built over those cores, then pytest runs on all but two of them
(one worker on two cores) beside extraction and characterisation, whose two
corners take one core each. The block's flow follows characterisation with
two threads, and signoff follows the block and runs its checks side by side.
``versus_kit`` runs as many ngspice runs at a time as the cores that it may
use.

Whole runs
----------

With X2 of c43_1 and c53_1 reading a copy of X3 and the step ``make loads``
added, two clean clones of commit 0549d91 with an empty HOME ran
``.ci/run`` on 2026-12-22, started 20 s apart: one under ``taskset -c 0,1``
and one under ``taskset -c 2-5`` (four cores). Two other cores ran
``benches/char_reference.py`` at the same time. Both ended in ``SIGNOFF
OPEN`` with the faults caught 3 of 3 and exited 0.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - step
     - 2 cores (s)
     - 4 cores (s)
     - contents
   * - venv and pip
     - 12
     - 10
     -
   * - netlist and views
     - 9
     - 9
     -
   * - pytest
     - 82 (1 worker)
     - 30 (2 workers)
     - 752 tests and three listed misses, beside characterisation
   * - kit, contacts, band, extract
     - 5
     - 3
     -
   * - char
     - 697
     - 684
     - both corners at once, 1743 and 1668 runs; c53_1 took 443 and 396 s
       on two cores
   * - loads
     - 89
     - 80
     - beside the block's flow, 72 runs a corner
   * - block flow and checks
     - 129
     - 82
     - the block with c53, c43, fa and ha
   * - signoff
     - 885
     - 469
     - arcs 867 and 338 s, spec 727 and 458 s, logic 667 and 80 s
   * - all of ``.ci/run``
     - 1736 (28.9 minutes)
     - 1256 (20.9 minutes)
     -

The runs of the c53_1 issue follow. With c53_1 in the library, the block and the sign-off run, two clean clones
with an empty HOME ran ``.ci/run`` on 2026-12-21: commit afd6e3b under
``taskset -c 0,1`` and commit 22909a8, whose views are byte-identical, under
``taskset -c 2-7`` with a ``PATH`` on which ``python3`` is the system's 3.13.
The six-core run started 44 s after the two-core one. Both ended in
``SIGNOFF FAIL`` on three X1 arcs of c53_1 (:doc:`characterisation`, c53_1),
which ``signoff/pending`` now holds, so these runs time every step but are
not the passing runs of the closing note.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - step
     - afd6e3b, 2 cores (s)
     - 22909a8, 6 cores (s)
     - contents
   * - venv and pip
     - 16
     - 12
     -
   * - netlist and views
     - 11
     - 8
     - c53_1 from its kept placement
   * - pytest
     - 119 (1 worker)
     - 27 (4 workers)
     - 741 tests and three listed misses, beside characterisation
   * - kit, contacts, band, extract
     - 7
     - 5
     -
   * - char
     - 917
     - 861
     - both corners at once, 1718 runs each; c53_1 took 601 and 541 s on
       two cores
   * - block flow and checks
     - 89
     - 92
     - the block with c53, c43, fa and ha
   * - signoff
     - 1034
     - 387
     - arcs 1013 and 267 s, logic 832 and 99 s, spec 773 and 371 s
   * - all of ``.ci/run``
     - 2074 (34.6 minutes)
     - 1363 (22.7 minutes)
     -

On two cores c53_1 added 997 s to the 1077 s of the run before it: 562 s of
characterisation (917 against 355 s) and 425 s of signoff (1034 against
609 s), where arcs, logic and spec share the two cores and end together. The
comparison bench counted 402,960 of its 480,000 transitions times
transistors a corner and took 737 and 688 s on its two slots, against 412
and 459 s for the four cells before. The run stays within CI's 60 minutes on
two cores. The projection below was made before c53_1 existed, and c53_1
measured below its share there: 601 s of characterisation a corner against
740 s, and 737 s for the whole bench a corner against 3760 s for the whole
library.

After the three arcs went into ``signoff/pending``, the same pair on commit
b6e3037 passed: 2057 s (34.3 minutes) on two cores and 1342 s (22.4 minutes)
on six, both ``SIGNOFF OPEN`` with the faults caught 3 of 3. On two cores
characterisation took 773 s and signoff 1168 s (arcs 1145 s). The six-core
run shared two of its cores with ``benches/char_reference.py``.

The runs of the build throughput issue follow.

The table gives every step of ``.ci/run`` as ``scripts/timed`` and
``.ci/run`` printed them, in two pairs of runs on clean clones with an empty
HOME, each pair started together on 2026-12-21: one run under
``taskset -c 0,1`` (two cores) and one under ``taskset -c 2-7`` (the other
six). The first pair is commit 090eef2 of this change, whose six-core run
had a ``PATH`` on which ``python3`` is the system's 3.13; the second is
commit ebedf54, before it, when every step but characterisation ran on one
core and pytest, the views and each cell's placement search ran one after
the other. Steps of the first pair overlap, so its step times do not add up
to its total.

.. list-table::
   :header-rows: 1
   :widths: 24 10 10 10 10 36

   * - step
     - 090eef2, 2 cores (s)
     - 090eef2, 6 cores (s)
     - ebedf54, 2 cores (s)
     - ebedf54, 6 cores (s)
     - contents
   * - venv and pip
     - 17
     - 14
     - 17
     - 17
     - the virtual environment, ``requirements.txt``
   * - netlist and views
     - 6
     - 5
     - 220
     - 218
     - the block's netlist, then GDS, CDL, LEF and Verilog of every drawn
       cell, each from the placement that its module keeps
   * - pytest
     - 67 (1 worker)
     - 30 (4 workers)
     - 126
     - 124
     - 669 tests and two listed misses (583 and one before), on the views
       step's cells
   * - kit, contacts, band, extract
     - 4
     - 7
     - 5
     - 4
     - the kit references mapped again, the contact rule and the Metal2 band
       on every GDS, ``signoff extract`` of the drawn cells
   * - char
     - 355
     - 334
     - 327
     - 309
     - both corners at once, 954 and 979 runs
   * - block flow
     - 80
     - 83
     - 82
     - 85
     - ORFS from the netlist to the final GDS, two threads
   * - block checks
     - 6
     - 6
     - 6
     - 6
     - cell count, 65,536 products and the wrong copy, tie distance, timing
       and power report
   * - signoff
     - 609
     - 248
     - 703
     - 562
     - every check, side by side (below)
   * - all of ``.ci/run``
     - 1077
     - 696
     - 1486
     - 1326
     -

A whole CI run took 18.0 minutes on two cores against 24.8 before, and 11.6
minutes on six against 22.1. On two cores the run is the chain of views,
extraction, characterisation, block and signoff, and pytest runs beside
characterisation on one worker, so it adds nothing to the total. An earlier
pair at commit 672cc2f, whose bench chose fewer transitions for its fine
timing, took 984 and 832 s, beside another bench run on the machine. A
later pair at commit 22c1c90, which changed only documents and the reasons
of pending rows, took 1065 and 666 s, and a run of 22c1c90 alone on all
eight cores took 615 s (10.3 minutes: views 5 s, pytest 14 s on six
workers, characterisation 332 s, block flow 81 s, signoff 171 s). The
pair of commit ebedf54 is from the closing runs of the characterisation
throughput issue.

signoff's checks as its report gives them, each its own time while the
others ran beside it:

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 24

   * - check
     - 090eef2, 2 cores (s)
     - 090eef2, 6 cores (s)
     - ebedf54, 2 cores (s)
     - ebedf54, 6 cores (s)
     - alone on 2 cores (s)
   * - drc
     - 462
     - 10
     - 43
     - 10
     - 31
   * - abutment
     - 506
     - 66
     - 54
     - 42
     - 40
   * - routed
     - 494
     - 19
     - 462
     - 32
     -
   * - logic
     - 526
     - 74
     - 492
     - 51
     - 34
   * - arcs
     - 600
     - 101
     - 609
     - 63
     - 190
   * - spec
     - 482
     - 239
     - 543
     - 460
     -
   * - faults
     - 8
     - 7
     - 93
     - 102
     - 18
   * - the others
     - 5 or less each
     - 2 or less each
     - 4 or less each
     - 2 or less each
     - 5 or less each

The last column is one ``signoff run signoff/treslice.toml --only CHECK``
for each check in turn, under ``taskset -c 6,7`` on 2026-12-21 on the cells
of commit 73b9ff7 (faults on commit 2886c78, with the cells built from their
kept placements). On two cores the checks share the cores, so each one's
time in the whole run is about the time of all of them: every check that
simulates waits on the others. spec is the ``versus_kit`` bench at both
corners. On two cores it took 412 and 459 s a corner, with 440 and 444 s in
ngspice on its two slots; on six it took 169 and 155 s on six slots, with
481 and 663 s in ngspice. On today's cells the search saves little: in the
same-time comparison of :doc:`comparison` the bench took 417 and 319 s of
ngspice a corner against 422 and 384 s before, because its energy runs are
about 40 % of the time and c43_1 has only 64 transitions; the saving is in
the wider counters. faults took 7 s against 93, because each fault's cell
builds in seconds.

Projection of the whole library
-------------------------------

The whole library adds c53_1, c73_1, fa_2, inv_1, buf_4 and tiehilo. Each
step is projected from what this project measured of today's cells and of
the counter stand-ins, and signoff's checks from their times alone on two
cores above, scaled by what each check repeats for each cell. All figures
are seconds on two cores.

.. list-table::
   :header-rows: 1
   :widths: 26 44 14

   * - step
     - basis
     - seconds
   * - venv and pip
     - as measured
     - 15
   * - views
     - today's six cells take 1 to 4 s each on one core (``python -m
       treslice.build``, one cell at a time, on 2026-12-21), and c53_1 and
       c73_1 are held to 30 s each; c73_1 alone sets the step on two cores
     - 40
   * - pytest
     - beside characterisation, so not on the chain
     - 0
   * - extraction
     - twice today's
     - 8
   * - characterisation
     - both corners side by side, 3690 s a corner from the stand-ins
       (Characterisation throughput below)
     - 3690
   * - block and shuttle
     - the plan's budget, as the shuttle steps are not built
     - 480
   * - signoff
     - the sum of the checks alone below, 14,760 s, and two thirds of it,
       as today's checks alone add up to about 770 s against the 517 to
       609 s that the whole two-core runs took
     - 9,840 to 14,760
   * - all of ``.ci/run``
     -
     - 14,070 to 18,990, 3.9 to 5.3 hours

.. list-table::
   :header-rows: 1
   :widths: 16 56 14

   * - signoff check
     - basis, from its time alone on two cores
     - seconds
   * - arcs
     - It searches the side states of every arc at each corner, the two
       corners side by side. Today c43_1 takes 113 s a corner for 32 side
       states (182 and 184 transients, 0.62 s each), fa_1 about 55 s, ha_1
       7 s and xor2_1 4 s. c53_1 has 80 side states and c73_1 448; at the
       same 5.7 transients a side state, and at 2.4 and 4.7 times c43_1's
       cost a run (the stand-ins' seconds a run in characterisation), c53_1
       takes about 680 s and c73_1 about 7440 s a corner. fa_2 is taken as
       fa_1, and inv_1, buf_4 and tiehilo as 5 s.
     - 8,360
   * - logic
     - One transient a cell and corner, as long as a walk through every
       single-input transition: c43_1 takes 31 s a corner, fa_1 4.5 s, ha_1
       and xor2_1 1 s. c53_1 has 160 transitions (2.5 times c43_1's 64) and
       c73_1 896 (14 times), at 2.4 and 4.7 times the cost: about 186 and
       2040 s a corner. This assumes that signoff does not sample a 7-input
       cell's vectors.
     - 2,270
   * - spec
     - ``versus_kit`` at typ took 417 s of ngspice for the drawn cells, and
       514 and 2734 s for the stand-ins of c53_1 and c73_1 run through the
       bench's own code (:doc:`comparison`, Work and slots), about 3760 s a
       corner with fa_2 as fa_1; both corners on two slots. Its count of
       transitions times transistors, 1,052,672 a corner, at the 1.88 ms a
       unit of the drawn cells would give 1979 s, but c73_1 costs more than
       twice that a unit
     - 3,760
   * - abutment
     - every pair of row cells in every flip, 500 junctions at most: from
       144 junctions today to the 500 of twelve row cells
     - 140
   * - routed
     - the block with the larger counters, a fifth more than today's 49 s
     - 60
   * - drc
     - twice today's, for twice the cells
     - 62
   * - faults
     - c53_pins and c73_inner each build one cell and run lvs on it, as
       fa_cont does
     - 67
   * - the others
     - twice today's
     - 34
   * - all
     -
     - 14,760

With the whole library CI would take about 3.9 to 5.3 hours on two cores,
against 60 minutes and the plan's 55. signoff's own checks break the
projection by themselves: arcs and logic, which the project cannot make
cheaper, come to about 10,630 s alone on two cores, 177 minutes, of which
c73_1 makes 9,480 s because signoff searches its 448 side states at each
corner and walks its 896 transitions. Characterisation adds 62 minutes
(the row ``budget:characterisation``) and ``versus_kit`` 63 minutes, whose
count is over its own limit (:doc:`comparison`). Within the project's own
steps the views, pytest and the block fit their budgets. The row
``budget:ci_projection`` of ``signoff/pending`` holds these figures.

Characterisation with the counters
----------------------------------

c43_1 has no layout yet, so its figures below come from its schematic
netlist in place of the extracted one. The devices of its CDL were written
as ``signoff extract`` writes a netlist, as the kit's device
subcircuits with their drawn widths, diffusion areas that the kit's models
derive from the widths and no wiring capacitance. xor2_1, ha_1 and fa_1 were
characterised from their extracted netlists in the same run. The figures of
c43_1 from its extracted netlist will replace these.

The run began on 2026-12-20 at commit 2299ec1 with both corners at once, one
process and one ngspice thread each, as ``python -m treslice.char`` runs them.
The run limit was raised for this run alone, because the four cells took 1322
runs against the 1200 that the commit allowed. The machine's other six cores
were busy with other work throughout (load average about 7.5 on eight cores).
xor2_1, ha_1 and fa_1 took 461 s here against 307 to 315 s in the clean-clone
run above, so the times of this run are about 1.5 times those of an idle
machine.

.. list-table::
   :header-rows: 1
   :widths: 26 12 10 13 13 13 13

   * - cell
     - transistors
     - runs
     - typ (s)
     - typ, s a run
     - slow (s)
     - slow, s a run
   * - xor2_1
     - 10
     - 106
     - 42
     - 0.40
     - 41
     - 0.39
   * - ha_1
     - 16
     - 106
     - 58
     - 0.55
     - 57
     - 0.54
   * - fa_1
     - 28
     - 311
     - 361
     - 1.16
     - 360
     - 1.16
   * - c43_1, schematic netlist
     - 54
     - 799
     - 1772
     - 2.22
     - 1821
     - 2.28
   * - all four
     -
     - 1322
     - 2233
     -
     - 2280
     -

Both corners together took 2281 s, 38 minutes. A second run, begun on
2026-12-21 with the characterisation of this change and with xor2_1, ha_1 and
fa_1 from schematic netlists written in the same way, took 47, 70 and 378 to
383 s for them (0.44, 0.66 and 1.22 s a run). That is no faster than from
their extracted netlists, so within the spread of this busy machine the
schematic stand-in does not understate c43_1's cost.

The cost of a run follows the transistor count, at 0.034 to 0.042 s per
transistor in every cell of the first run. Within a cell it depends most on the load, because the step limit is a
thirtieth of 0.03 ns plus 10 ns per pF of load (1.3 ps at 0.001 pF). Nine
single runs of c43_1's I0 at the slow corner, timed by hand on the same
machine with ``run_point``, took 3.7 to 4.4 s at the fastest slew and the
lightest load, and 0.7 to 0.9 s at the middle point and at the slowest slew
and heaviest load.

The plan's table counts two kept states for each input. fa_1 keeps all 12 of
its side states (300 grid runs against the 150 planned), and c43_1 kept 31 of
its 32 (775 grid runs against 200). The count of c43_1 follows from its runs,
because 16 leakage points, 4 searches, 25 grid runs for each kept state and 4
corner runs for each state that is timed at the grid's corners only make 799
only as 16 + 4 + 25 × 31 + 4 × 1. Characterisation now prints the kept states
of each cell. No two side states cover the arcs of a 4-3 input (see
:doc:`characterisation`), and the rest are kept because the slowest state
differs between the rising and the falling edge and between the grid's
corners.

The comparison bench grew too. On the same netlists, with c43_1 from its
schematic, ``python benches/versus_kit.py --corner CORNER`` took 400 s at typ
and 444 s at slow (777 s and 875 s in ngspice on its two slots), against 52 to
75 s without c43_1. Each of c43_1's two delay runs, 64 transitions in one
transient of 128 ns at a step of 2 ps, took 166 to 212 s.

Projection
~~~~~~~~~~

c53_1 and c73_1 are counted from the circuits of this library. c53_1 is a half
adder and a full adder on the inputs, then a half adder on the two weight-1
sums and a full adder on the three weight-2 carries, 16 + 28 + 16 + 28 = 88
transistors. c73_1 is c43_1 and a full adder on the inputs, then a half adder
at weight 1, a full adder at weight 2 and an xor2_1 at weight 4, where the
stage never carries because seven ones give 111. That makes
54 + 28 + 16 + 28 + 10 = 136 transistors. A drawn counter can share stages as
c43_1 does (54 transistors against 76 for three half adders and a full adder),
so these counts are upper estimates.

The runs of a cell are one leakage point for each input state, one search for
each input and 25 grid runs for each kept state. c53_1 has 16 side states for
each input and keeps at least three, and c73_1 has 64 and keeps at least
three. An input's five arcs choose at most 50 states (two edges at five grid
points each), so c73_1 keeps at most 50 an input. The seconds per run are
0.041 s per transistor as in this run, and two thirds of that on an idle
machine.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 12 17 17

   * - cells, kept states
     - transistors
     - runs
     - s a run
     - minutes a corner, this run
     - minutes a corner, idle machine
   * - xor2_1, ha_1 and fa_1, all
     -
     - 523
     -
     - 7.7
     - 5.2 (measured)
   * - c43_1, 31 of 32 (measured, schematic)
     - 54
     - 799
     - 2.25
     - 30
     - 20
   * - c53_1, every state
     - 88
     - 2037
     - 3.6
     - 122
     - 82
   * - c53_1, three an input
     - 88
     - 412
     - 3.6
     - 25
     - 17
   * - c73_1, 50 an input
     - 136
     - 8885
     - 5.6
     - 826
     - 550
   * - c73_1, three an input
     - 136
     - 660
     - 5.6
     - 61
     - 41

With c53_1 in and the procedure of today, the library of xor2_1, ha_1, fa_1,
c43_1 and c53_1 would take about 5 + 20 + 82 = 107 minutes a corner on an idle
machine, against the budget of 12. Even if both counters kept only three states
an input, c43_1 would take 320 runs (8 minutes) and c53_1 17 minutes, about 30
minutes a corner in all. The two corners share CI's two cores, so
characterisation alone would exceed CI's 60 minutes with c53_1 in, and the
other steps of CI took 20 minutes in the clean-clone run before the counters
grew the comparison bench. With c43_1 alone the library takes about 25 minutes
a corner on an idle machine, over the 12 minutes, and CI stays near 50
minutes. Characterisation of the whole library with c53_1 in therefore stays
within neither budget, and the cheaper procedure of the plan is needed before
c53_1 joins, not only before c73_1. The step that costs most is the lightest
load, and the kept states multiply every grid point, so both are where the
procedure can save.

Cheaper characterisation
~~~~~~~~~~~~~~~~~~~~~~~~

The procedure of :doc:`characterisation` now merges states tied within 1 %,
times the kept state and the slowest untied state of every arc and edge at the
grid's corners, takes fifteen steps an edge in place of thirty, and shortens
the tail of the inner points. The figures below come from one run of the slow
corner on 2026-12-21 at commit a95f552, ``python -m treslice.char`` called
through ``corner_library`` for the four cells with one ngspice thread. c43_1
was again its schematic stand-in, now of 44 transistors, written from
``treslice.cells.c43.circuit().cdl("treslice.build")`` as before. xor2_1, ha_1
and fa_1 came from ``signoff extract signoff/treslice.toml xor2_1 ha_1 fa_1``
after ``make views CELLS="xor2_1 ha_1 fa_1"`` at the same commit. At the same
time the procedure of commit 13251ac characterised the same c43_1 stand-in at
the slow corner as the second ngspice process. The load average of the
machine was 3 to 7.5 on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 12 12 14

   * - cell
     - transistors
     - kept states
     - runs
     - slow (s)
     - s a run
     - s a run and transistor
   * - xor2_1
     - 10
     - 4 of 4
     - 106
     - 27
     - 0.25
     - 0.025
   * - ha_1
     - 16
     - 4 of 4
     - 106
     - 37
     - 0.35
     - 0.022
   * - fa_1
     - 28
     - 10 of 12
     - 269
     - 175
     - 0.65
     - 0.023
   * - c43_1, schematic netlist
     - 44
     - 19 of 32
     - 507
     - 562
     - 1.11
     - 0.025
   * - all four
     -
     -
     - 988
     - 801
     -
     -
   * - c43_1 by commit 13251ac
     - 44
     - 22 of 32
     - 578
     - 1146
     - 1.98
     - 0.045

The four cells took 13.4 minutes at the slow corner against the budget of 12,
and c43_1 took 9.4 minutes against 19.1 by the procedure before. The typical
corner, run next at the same commit beside other work, took 996 runs in 746 s
(12.4 minutes), of which c43_1 took 515 runs in 542 s (1.05 s a run, 19 of 32
states kept), fa_1 269 runs in 150 s, ha_1 106 runs in 33 s and xor2_1 106
runs in 21 s. No inner
point needed the full tail again. c43_1 keeps 4 to 5 states an input, not the
3 that cover its arcs, because the slowest state at a corner of the grid often
differs from the one at the middle point. The old procedure timed the two
slowest states of the middle point at the corners, which for c43_1 were often
twins, and so missed the slower state at a heavy load. Its Liberty gave
1.543 ns for I2 to X1 falling (positive arc) at 0.0186 ns and 0.3 pF, where
the new one gives 2.219 ns. Single runs of I0 by the earlier procedure show a
gap of the same kind at that point, 2.243 ns with the other inputs low against
1.568 ns with I1 and I3 high, a state tied for the slowest at the middle
point.

The drawn c43_1
^^^^^^^^^^^^^^^

The first characterisation of the drawn c43_1 ran on 2026-12-21 at commit
657dea9 as ``python -m treslice.char --out build/lib``, both corners at once,
on the netlists that ``signoff extract signoff/treslice.toml`` wrote for the
four cells. ``signoff run --only drc,abutment,lvs,pex,lef,original,spec``
ran beside it, with its versus_kit bench.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 16 16 18

   * - cell
     - transistors
     - kept states
     - runs, typ / slow
     - seconds, typ / slow
     - s a run, typ / slow
   * - xor2_1
     - 10
     - 4 of 4
     - 106 / 106
     - 23 / 23
     - 0.21 / 0.22
   * - ha_1
     - 16
     - 4 of 4
     - 106 / 106
     - 27 / 32
     - 0.26 / 0.30
   * - fa_1
     - 28
     - 10 of 12
     - 269 / 269
     - 140 / 148
     - 0.52 / 0.55
   * - c43_1
     - 44
     - 17 of 32
     - 481 / 473
     - 470 / 482
     - 0.98 / 1.02
   * - all four
     -
     -
     - 962 / 954
     - 660 / 685
     -

Both corners took 686 s, 11.4 minutes, within the budget of 12 minutes a
corner. The drawn c43_1 costs 0.022 to 0.023 s a run for each transistor,
less than its schematic stand-in, and keeps 17 of its 32 states.

Projection
^^^^^^^^^^

At 0.023 s a run for each transistor and 4.25 kept states an input as in the
drawn c43_1, c53_1 (88 transistors, 5 inputs) would take about 21 kept
states, 570 runs and 2.0 s a run, about 19 minutes a corner, and c73_1
(136 transistors, 7 inputs) about 900 runs at 3.1 s, about 47 minutes. The
library with c53_1 would take about 30 minutes a corner against the budget of
12, and characterisation alone would make CI on two cores about 19 minutes
longer than the two-core run of commit c7c3aca (52 minutes), about 71
minutes, over the 60 allowed.
The projection of the schematic run follows.

At 0.025 s a run for each transistor and 4.75 kept states an input as in
c43_1, c53_1 (88 transistors, 5 inputs) would take about 24 kept states, 650
runs and 2.2 s a run, 24 minutes a corner, and c73_1 (136 transistors,
7 inputs) about 1030 runs at 3.4 s, 58 minutes. The library with c53_1 would
take about 37 minutes a corner against the budget of 12. Characterisation runs
its corners side by side on CI's two cores, and the other steps took about
20 minutes in the clean-clone run, so CI's 60 minutes would not hold with
c53_1 in. The 4 x 4 grid for the counters (16 points against 25) and fewer
states at the corners are the steps still open.

Characterisation throughput
---------------------------

The procedure of :doc:`characterisation` now loads each cell's deck once a
corner, steps by slew and load under tight truncation-error control, reads
output crossings from a cubic, and keeps at most six states an input. On the
same machine at the same time (2026-12-21, both corners at once on two cores
each, see :doc:`characterisation`), the four drawn cells took 347 and 361 s a
corner against 462 and 473 s by the procedure of commit a20288a, 24 % less.
Loading the deck once and the step limit save more than that, but the
tolerances that the accuracy bar needs take most of it back: the earlier
procedure lay up to 1.4 % under the converged reference at the heaviest
load, and a step of a whole edge there put energies up to 4 % under it.

In the two-core CI run of commit 412bf08 (clean clone, empty HOME,
``taskset -c 0,1``, on 2026-12-21, with two other cores busy with the
stand-ins below), characterisation took 285 s for both corners at once,
against 756 s in the two-core run of commit c7c3aca, and the whole run 1560 s
(pytest 301 s, views 197 s, signoff 664 s) against 3115 s. Steps that this
change did not touch ran about twice as fast as in that run, which shared the
machine with the six-core run, so only the same-machine comparison above
measures the change itself. Its cells took:

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 16 16 14

   * - cell
     - transistors
     - kept states, typ / slow
     - runs, typ / slow
     - seconds, typ / slow
     - s a run
   * - xor2_1
     - 10
     - 4 / 4
     - 106 / 106
     - 8 / 6
     - 0.05 to 0.08
   * - ha_1
     - 16
     - 4 / 4
     - 106 / 106
     - 13 / 13
     - 0.12 to 0.13
   * - fa_1
     - 28
     - 10 / 10
     - 269 / 269
     - 54 / 55
     - 0.20
   * - c43_1
     - 44
     - 17 / 18
     - 473 / 498
     - 208 / 209
     - 0.42 to 0.44
   * - all four
     -
     -
     - 954 / 979
     - 283 / 283
     -

Stand-ins of the counters
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/cases/counter_standins.py`` composes the 5-3 and the 7-3 from the
drawn cells' networks as the plan's *Cells* table describes them: a half
adder and a full adder on the inputs of the 5-3, then a half adder on the two
weight-1 sums and a full adder on the three weight-2 carries (88
transistors); c43_1 and a full adder on the inputs of the 7-3, then a half
adder at weight 1, a full adder at weight 2 and an xor2 at weight 4 (126
transistors). ``tests/test_standins.py`` checks every input vector of both.
``python benches/char_standins.py`` characterises them with the procedure in
use, both corners at once.

With the cap of six states an input, both corners stop at the 5-3's first
input: ``c53_standin input I0 needs more than 6 side states to hold a slowest
state of every arc and edge``. The X1 arcs of that input have eight states
each, and their slowest state changes between the lightest and the heaviest
load and between the edges. At the typical corner, I0 to X1 falling in the
negative arc is slowest with I1, I2 and I3 high at the lightest load and with
I2, I3 and I4 high at the heaviest. The X1 arcs and edges need seven states
between them, and the rising X2 arc an eighth. So the stand-ins were timed with the cap raised to 16 for
this bench alone (``--kept 16``), on 2026-12-21 on cores 6 and 7, beside
other runs on four to six of the machine's other cores.

.. list-table::
   :header-rows: 1
   :widths: 18 12 24 14 16 16

   * - stand-in
     - transistors
     - states kept an input, typ / slow
     - runs, typ / slow
     - seconds, typ / slow
     - s a run
   * - c53
     - 88
     - 5 to 8 / 4 to 7 (34 / 31 of 80)
     - 927 / 856
     - 973 / 865
     - 1.01 to 1.05
   * - c73
     - 126
     - 6 to 8 / 6 to 10 (51 / 52 of 448)
     - 1606 / 1611
     - 3318 / 3211
     - 1.99 to 2.07

Three or four of the 5-3's five inputs and five or six of the 7-3's seven
keep more than six states. c43_1 ran at 0.53 s a run beside the same kind of load and
at 0.43 s in the CI run, so the stand-ins' seconds are scaled by 0.8 below.

Projection
~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 40 14

   * - cells
     - basis
     - seconds a corner
   * - xor2_1, ha_1, fa_1, c43_1
     - the CI run above
     - 283
   * - c53_1
     - the stand-in, scaled
     - 740
   * - c73_1
     - the stand-in, scaled
     - 2610
   * - fa_2
     - as fa_1
     - 55
   * - inv_1, buf_4
     - 28 runs each (two leakage points, a search, 25 grid runs) at the
       0.05 s a run of xor2_1
     - 3
   * - tiehilo
     - one leakage point
     - 0
   * - the whole library
     -
     - about 3690, 62 minutes

The whole library is projected at about 62 minutes a corner against the
budget of 12, and the worst case that ``most_runs`` counts with the cap, 4095
runs, is over ``MAX_RUNS`` (1900). What is short is the count of runs more
than their cost: the counters keep four to ten states an input against the
plan's two, each of them at 25 grid points, and the cost of a run grows from
0.43 s (44 transistors) to about 1.6 s (126) at the accuracy that the
reference bar needs. Even within the cap of six, the 7-3 alone would take
about 7 x 6 x 25 = 1050 grid runs, about 28 minutes a corner. Characterisation
runs its corners side by side on CI's two cores, so with c53_1 in and nothing
else changed CI's characterisation step would take about 17 minutes, and
with c73_1 about an hour.

c53_1
~~~~~

The c53_1 of commit e3cfe93 had 60 transistors against the stand-in's 88,
and it kept at most six states an input. The five drawn cells were characterised on
2026-12-21 at commit e3cfe93, both corners at once on cores 2 and 3 beside
other runs, through ``corner_library`` called from a driver outside the
project with the run limit at the library's worst case, which the change
below made the default.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 16 16 14

   * - cell
     - transistors
     - kept states, typ / slow
     - runs, typ / slow
     - seconds, typ / slow
     - s a run
   * - xor2_1, ha_1, fa_1, c43_1
     - 98
     - 35 / 36
     - 954 / 979
     - 270 / 292
     - 0.28 / 0.30
   * - c53_1
     - 60
     - 27 / 26 (6, 6, 6, 4, 5 / 6, 5, 6, 4, 5 of 16 an input)
     - 764 / 739
     - 530 / 504
     - 0.69 / 0.68
   * - all five
     -
     -
     - 1718 / 1718
     - 800 / 796
     -

c53_1 costs 0.69 s a run, two thirds of the stand-in's 1.01 to 1.05 s, and
the five cells take 13.3 minutes a corner against the budget of 12. The worst
case that ``most_runs`` counts is 2212 runs (c53_1 997 of them), over
``MAX_RUNS`` (1900), so characterisation as it stood failed before its first
run. ``MAX_RUNS`` is no longer the corner's stop: each corner compares the
library's worst case with it before any run and prints the result, and stops
at that worst case itself, which for the four cells before c53_1 was 1215
runs. The overrun stays open in ``signoff/pending`` as
``budget:characterisation``, a test fails when that row is missing while the
worst case is over ``MAX_RUNS``, and the check of the library against
``MAX_RUNS`` stays as a listed miss (``test_library_within_the_budget_runs``,
strict xfail). With c73_1's stand-in scaled as above, fa_2 as fa_1 and the
small cells, the whole library is projected at about 3470 s, 58 minutes a
corner.

X2 from a copy of X3
~~~~~~~~~~~~~~~~~~~~

With X2 reading a copy of X3, c43_1 has 48 transistors and c53_1 64. The five
cells were characterised on 2026-12-22 on the working tree of that change
(``python -m treslice.char --out build/lib``, both corners at once on an
eight-core machine with two other runs beside them). The worst case that
``most_runs`` counts is unchanged at 2212 runs, because it depends on the
inputs and arcs alone.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 16 16 14

   * - cell
     - transistors
     - kept states, typ / slow
     - runs, typ / slow
     - seconds, typ / slow
     - s a run
   * - c43_1
     - 48
     - 18 / 16
     - 486 / 444
     - 181 / 170
     - 0.37 / 0.38
   * - c53_1
     - 64
     - 27 / 26 (6, 6, 6, 4, 5 / 6, 5, 6, 4, 5 of 16 an input)
     - 776 / 743
     - 435 / 399
     - 0.56 / 0.54
   * - all five
     -
     -
     - 1743 / 1668
     - 680 / 632
     -

``make loads`` adds 72 runs a corner on one core after characterisation, 34
and 39 s on the same machine.

