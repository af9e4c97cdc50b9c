Comparison with the kit
=======================

``benches/versus_kit.py`` measures every drawn arithmetic cell after
extraction beside its kit reference at both corners, and prints the ratios
that the specification bounds, ours over the kit's: ``CELL_delay_ratio``,
``CELL_energy_ratio`` and ``CELL_leakage_ratio``. signoff runs it once for
each corner as the bench ``versus_kit`` of ``signoff/treslice.toml``, whose
``cell`` list names the drawn cells and every kit cell of the references, so
that one extracted netlist holds both sides. A cell that joins
``treslice.build.LOGIC_CELLS`` joins the bench.

Both sides are driven alike. Every input comes from the kit's sg13g2_buf_1
fed with a ramp of 60 ps (20 to 80 %), and delay is taken from the buffer's
input, so a cell whose input drives a source or drain pays for that charge
(case R2.1 of the design review). Each output carries four sg13g2_inv_1
inputs, whose own supply is not counted.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - delay
     - the worst arc, over every single-input transition in every side state,
       searched on both sides at the bench's own ramp and load (case R2.2)
   * - energy
     - supply energy of the cell and its input buffers over a fixed sequence
       of 256 vectors from seed 1, starting from all inputs low, divided by
       256
   * - leakage
     - the cell's own supply power, mean over every input state

The kit references are the compositions that Yosys 0.69 maps each function
to with ``abc`` on the kit's typical Liberty in area mode, written by
``benches/kit_compositions.py`` into ``benches/kit/`` (``--check`` maps them
again and compares). The reference of xor2 is sg13g2_xor2_1. The areas agree
with the plan's table, and the 4-3 and 5-3 compositions hold one cell fewer
than the table says.

.. list-table::
   :header-rows: 1
   :widths: 16 48 18 18

   * - function
     - composition
     - area (um²)
     - plan's count
   * - xor2
     - sg13g2_xor2_1
     - 14.515
     - 1
   * - ha
     - xor2_1, and2_1
     - 23.587
     - 2
   * - fa
     - 2 xor2_1, and2_1, a21o_1
     - 50.803
     - 4
   * - c43
     - 9 cells
     - 94.349
     - 10
   * - c53
     - 12 cells
     - 121.565
     - 13
   * - c73
     - 22 cells
     - 221.357
     - 22

Search and fine timing
----------------------

The delay of each side is found in two passes. The search runs every
single-input transition once (n times 2 to the n, 64 for c43_1 and 896 for
c73_1), in a closed walk over the input states that starts with every input
low, cut into transients of at most 64 transitions. Each transient is led in
by the four states that the walk passes before its first transition, so that
every transition is entered from the same states wherever the cut falls. In
the search ngspice's step may grow to 100 ps where nothing switches, and
truncation-error control with ``reltol`` 3e-5 and ``trtol`` 1 holds the
edges.

For each output and edge the bench then takes the two slowest transitions of
the search and every other whose searched delay lies within 5 ps of the
slowest, twice the bound of 2.5 ps on the search's error, and times them again
at a fixed step of 2 ps, the step at which the earlier bench timed every
transition. Each of them is entered as in the search: the first of its four
states of lead-in is reached from wherever the run stands and settles, the
others follow in single-input steps along the walk, and then the transition
itself is timed. The chosen transitions are visited in the walk's order, at
most 16 in one transient, and one whose lead-in ends where the run stands
follows on without moves. Every state of every transient must settle within
its 2 ns. The worst arc and the delay ratio come from the fine timing alone,
and the bench prints how many transitions it timed finely.

The lead-in is needed because a delay depends on what went before it. Inner
nodes keep charge from earlier states, so the same transition timed after
another sequence of states moved by up to 6.5 ps in c43_1. The earlier bench
timed each transition where its walk put it, and the first transition of each
transient from the operating point.

The bench fails when more than 24 transitions of one output and edge lie
within the 5 ps, when one side chooses more than 64 transitions in all, and
when an arc timed finely differs from its search by more than 2.5 ps, because
the choice no longer holds then. ``--every`` times every transition finely,
and ``--arcs`` lists both delays of every arc and the largest difference.

The search's settings were chosen on the earlier bench's own transients of
commit 73b9ff7, with only the ``tran`` line changed and, in the last two rows,
an ``.options`` line added, against that bench's 2 ps timing of the same arcs
(``--arcs``) on 2026-12-21. The table gives the
largest difference over the 320 arcs of the four drawn cells and their
compositions at each corner, and the time points of c43_1's own transient
of 64 transitions at typ, which the time of a run follows. At 2 ps that
transient takes 65,392 points.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - search step
     - typ (ps)
     - slow (ps)
     - time points
   * - fixed 5 ps
     - 0.29
     - 0.18
     - 26,392
   * - fixed 10 ps
     - 1.22
     - 0.82
     - 13,392
   * - fixed 15 ps
     - 3.27
     - 2.07
     - 9,102
   * - fixed 20 ps
     - 5.11
     - 3.69
     - 6,892
   * - fixed 30 ps
     - 13.94
     - 7.26
     - 4,683
   * - up to 100 ps, ``reltol`` 5e-5, ``trtol`` 1
     - 1.21
     - 1.86
     - 5,195
   * - up to 100 ps, ``reltol`` 3e-5, ``trtol`` 1, fa_1 and c43_1 only
     - 0.78
     - 1.29
     - 6,005

A fixed step of 50 ps put arcs up to 30 ps off. Truncation-error control at
ngspice's default ``reltol`` of 1e-3 and a 100 ps limit put them up to 69 ps
off, because it lets the step grow on the edges as well.

The bound of 2.5 ps covers the search together with the lead-in. Entering
each transition after a move of several inputs, with no lead-in, moved
c43_1's arcs by up to 6.5 ps against the earlier bench. The runs below give
the largest difference between the fine timing and the search of the same
arc, ``--every`` over every arc and the normal run over the arcs that it
times finely.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - run
     - typ (ps)
     - slow (ps)
     - arc
   * - two states of lead-in, ``reltol`` 5e-5, ``--every`` (c0f9334)
     - 2.44
     - 3.35
     - c43_1, I0 rising with the rest high, to X2
   * - four states, ``reltol`` 3e-5, ``--every`` (a063290)
     - 0.72
     - 1.33
     - c43_1 and its composition, to X1
   * - four states, ``reltol`` 3e-5, normal run (57aabee)
     - 1.83
     - 1.95
     - composition of c43_1, I1 falling with the rest high

Work and slots
~~~~~~~~~~~~~~

Before any run the bench counts its work for the corner: for each side, the
transitions that it simulates times the transistors of its netlist. The
transitions are every searched one, six for each transition that may be
timed finely (its lead-in, its first state and itself) and the 256 energy
vectors. The transistors are those of the cell or the composition, its input
buffers and its load inverters, counted from the netlists that the bench
reads. The bench fails naming every cell's count when the sum passes
``WORK_PER_CORNER``. Leakage runs are not counted, because they hold no
transient.

The transitions that may be timed finely on one side are the fewest of three
bounds: the transitions of the search, 24 for each output and edge, and 64
(``TIMED_PER_SIDE``). The choice fails a side that chooses more than 64, as
it fails an output and edge with more than 24 within 5 ps, so the count, which
is checked before any run, bounds the fine runs. Without the cap of 64 a
counter of three outputs was counted at 144 transitions a side, where the
sides measured below chose 4 to 16 and c73_1's stand-in 50, and c53_1 alone
took the drawn cells over the limit. The cap lies above those 50, the most
of any side measured, and is four delay runs of 16 transitions. It never
binds a cell of four inputs or fewer, whose search holds at most 64
transitions, so today's cells count as before. A cap of 32 would count
c53_1 at 154,432 in place of 203,200, but it would fail c73_1's stand-in.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - cell
     - chosen, ours / kit, typ
     - chosen, ours / kit, slow
     - most tied, ours / kit, typ
     - most tied, ours / kit, slow
   * - xor2_1
     - 4 / 4
     - 4 / 4
     - 2 / 2
     - 2 / 2
   * - ha_1
     - 8 / 8
     - 8 / 8
     - 2 / 2
     - 2 / 2
   * - fa_1
     - 7 / 8
     - 7 / 7
     - 4 / 3
     - 4 / 2
   * - c43_1
     - 13 / 10
     - 10 / 10
     - 4 / 2
     - 2 / 1
   * - c53_1, stand-in
     - 16 / 12
     - 14 / 10
     - 6 / 4
     - 4 / 2
   * - c73_1, stand-in
     - 50 / 14
     - not run
     - 24 / 4
     - not run

*Chosen* is the count of transitions that a side timed finely, as the bench
printed it. *Most tied* is the largest count of one output and edge's
transitions within 5 ps of its slowest, the slowest included, taken from the
delays that ``--arcs`` listed to 0.1 ps. The drawn cells ran as
``python benches/versus_kit.py --corner CORNER --arcs`` at commit 2d4443d,
before the cap, on 2026-12-21 under ``taskset -c 6,7`` (two slots), on the
cells as extracted for the main build and the kit cells from ``signoff
extract signoff/treslice.toml``. The stand-ins ran through the bench's own
functions at the same commit from a driver outside the project, which lifted
the cap of 24 and the work limit and reported the search's error in place of
checking it. Their largest differences between the fine timing and the search
were 0.76 ps (c53_1, typ), 1.34 ps (c53_1, slow) and 2.37 ps (c73_1, typ),
within the 2.5 ps.

c73_1's stand-in chose 50 transitions on its own side at typ, 14 under the
cap, and by the listed delays 24 of its transitions to X2 falling tied
within 5 ps, exactly the cap of 24. Chosen again from the delays listed to
0.1 ps, its side takes 54, so at least four more of its transitions lie
within 0.1 ps of the 5 ps. Its slow corner was not run, so whether it stays
within 64 there is open. If it does not, the cap moves the problem to c73_1.
c73_1 counts 574,464 by itself, over the limit with no other cell, so the
whole library still does not fit and
``test_whole_library_within_the_work_limit`` stays a listed miss.

The limit is 480,000. The plan gives the sign-off step 25 minutes on two
cores, and the bench is given 15 of them, so the two corners that signoff
runs side by side may take 1,800 ngspice seconds between them, 900 for each.
The drawn cells took 417 ngspice seconds at typ for their 222,160 units, and
319 at slow, in the run of commit 57aabee in Before and after the search
below, so a unit costs 1.88 ms and 900 seconds buy 480,000 units. c53_1 and
c73_1 are counted from their schematic stand-ins in
``tests/cases/counter_standins.py`` and from the kit's netlists of their
compositions, and fa_2 as fa_1. The drawn c53_1 has 64 transistors against
its stand-in's 88.

.. list-table::
   :header-rows: 1
   :widths: 32 20 16 16 16

   * - cell
     - transistors, ours / kit
     - transitions a side
     - work
     - seconds at 1.88 ms
   * - xor2_1
     - 26 / 26
     - 312
     - 16,224
     - 30
   * - ha_1
     - 40 / 40
     - 312
     - 24,960
     - 47
   * - fa_1
     - 56 / 62
     - 424
     - 50,032
     - 94
   * - c43_1
     - 88 / 102
     - 704
     - 133,760
     - 251
   * - the four drawn cells
     -
     -
     - 224,976
     - 423
   * - c53_1, stand-in
     - 132 / 122
     - 800
     - 203,200
     - 381
   * - the four drawn cells and c53_1's stand-in
     -
     -
     - 428,176
     - 805
   * - c53_1, drawn
     - 108 / 122
     - 800
     - 184,000
     - 346
   * - fa_2
     - 56 / 62
     - 424
     - 50,032
     - 94
   * - c73_1, stand-in
     - 182 / 192
     - 1,536
     - 574,464
     - 1,080
   * - the whole library
     -
     -
     - 1,052,672
     - 1,979

The counts come from the bench's own ``transitions_counted`` and
``side_transistors``, as ``tests/test_versus_kit.py`` checks them. The row of
the drawn c53_1 takes its 64 transistors with the same buffers and loads. With
it the five cells count 408,976, as signoff's versus_kit run of 2026-12-22
printed, and with c53_1's stand-in and fa_2 the library without c73_1 counts
478,208, which no run printed. The count is still an upper bound. It allows the four drawn cells 208
transitions timed finely in 1,248 states, where they timed 58 to 62 in 155 to
158.

The bench printed the work of its runs on 2026-12-21 under ``taskset -c
6,7``, all on two slots. The runs at commit 731adcd are the bench with the
cap of 64. In the last row the driver ran the four drawn cells and c53_1's
stand-in through the bench's own checks and limits and changed nothing but
the list of cells and the netlist, as the bench will run once c53_1 is
drawn.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 14 14

   * - run
     - cells
     - work printed
     - ngspice s, typ
     - ngspice s, slow
   * - 2d4443d, ``--arcs``
     - the four drawn
     - 222,160
     - 325
     - 278
   * - 731adcd, ``--arcs``
     - the four drawn
     - 222,160
     - 399
     - 358
   * - 2d4443d, driver, caps lifted
     - c53_1, stand-in
     - 325,120
     - 456
     - 417
   * - 2d4443d, driver, caps lifted
     - c73_1, stand-in
     - 745,920
     - 2,467
     - not run
   * - 731adcd, driver, as the bench
     - the four drawn and c53_1's stand-in
     - 425,360
     - 878
     - 873

At commit 731adcd the four drawn cells gave the same twelve ratios as at
commit 2d4443d at both corners, and the same searched and fine delay of every
arc, because the cap does not bind them. With c53_1's stand-in in, they gave
those ratios again and c53_1's stand-in the same three as in its run alone.
The seconds of the same runs grew by 23 and 29 % between the two commits
with the load of the machine. c53_1 costs more a unit than the drawn cells:
its stand-in took 456 s at typ for 203,200 units, 2.2 ms a unit, and 219 s of
them went to the 2 ps timing of 28 transitions in 107 states. With it in, the
bench took 878 s at typ and 873 s at slow, within the 900 s of a corner by 22
and 27 s. c73_1's stand-in took 2,467 s at typ, 1,379 s of it in the search
and 875 s in the 2 ps timing of 64 transitions, 4.3 ms a unit of its count
with the cap. An
earlier run of the stand-ins at commit 57aabee on three slots took 514 s for
c53_1 and 2,734 s for c73_1, and :doc:`budget` projects from that run.

At most as many ngspice runs as the cores that the process may use run at a
time, also across the two corners that signoff runs side by side, which take
their turns through lock files under ``build/versus_kit/slots``. Each run has
its own folder and deck and one ngspice thread, so the figures do not depend
on the count.

Results
-------

These figures are from ``python benches/versus_kit.py --corner CORNER`` on the
netlists that ``signoff extract`` wrote for this version of the cells, and
signoff's ``spec`` check printed the same values.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - typ
     - slow
     - limit
     - status
   * - xor2_1 delay ratio
     - 1.012
     - 1.012
     - 1.0
     - not met
   * - xor2_1 energy ratio
     - 1.018
     - 1.021
     - 1.0
     - not met
   * - xor2_1 leakage ratio
     - 0.970
     - 0.943
     - stretch
     - met
   * - ha_1 delay ratio
     - 1.024
     - 1.025
     - 1.0
     - not met
   * - ha_1 energy ratio
     - 1.033
     - 1.036
     - 1.0
     - not met
   * - ha_1 leakage ratio
     - 0.983
     - 0.967
     - stretch
     - met
   * - fa_1 delay ratio
     - 1.008
     - 1.021
     - 1.0
     - not met
   * - fa_1 energy ratio
     - 0.880
     - 0.876
     - 1.0
     - met
   * - fa_1 leakage ratio
     - 0.693
     - 0.616
     - stretch
     - met

The table is from signoff's ``spec`` check on 2026-12-20 on commit d8d9a66,
whose orientation tie-break and notch fill (:doc:`generation`) changed the
layouts of all three cells. The worst arc of xor2_1 is B rising with A low
(205.3 ps against 202.9 ps at typ, 206.9 ps before the mends), that of ha_1
B rising with A low to S (217.8 ps against 212.8 ps), and that of fa_1, the
mirror adder, B falling with A low and CI high to S (353.3 ps against the
composition's 350.4 ps for CI rising to S). The rows that are not met stand
in ``signoff/pending`` with these figures. That bench timed every transition
at 2 ps in 18 ngspice runs for each corner, at most two at a time, and took 52
to 75 s for each corner.

c43_1 is compared with its kit composition of ten cells (sg13g2_inv_1,
and2_1, xor2_1, a21oi_1, xnor2_1, nor3_1, o21ai_1 and nor2b_1, all in the
bench's cell list). The figures below come from signoff's ``spec`` check on
2026-12-22 on the working tree of the change that gave X2 a copy of X3, with
c43_1 drawn in 46 sites (48 transistors) and extracted by ``signoff
extract``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - c43_1
     - typ
     - slow
     - limit
     - result
   * - delay ratio
     - 0.701
     - 0.704
     - 1.0
     - met
   * - energy ratio
     - 0.840
     - 0.844
     - 1.0
     - met
   * - leakage ratio
     - 0.781
     - 0.734
     - stretch
     - met
   * - delay ratio against the goal
     - 0.701
     - 0.704
     - 0.8 (stretch)
     - met

The worst arc of c43_1 is I1 falling with I0 and I2 high and I3 low, to X1
falling (433.2 ps at typ, 679.9 ps at slow). That of the composition is I0
rising with the other inputs high, to X2 falling (617.8 ps and 966.4 ps).
The mean energy over the 256 vectors is 63.29 fJ against 75.33 fJ at typ and
50.34 fJ against 59.68 fJ at slow, and the mean leakage 889.5 pW against
1139.2 pW at typ. The bench timed 14 and 12 transitions of c43_1 finely, and
10 of the composition at each corner. Before the layout existed the bench
ran once on a schematic netlist of the first 54-transistor circuit (no
wiring capacitance) and gave 0.651 and 0.641 in delay, 0.815 and 0.816 in
energy.

c53_1 is compared with its kit composition of twelve cells (sg13g2_inv_1,
and2_1, two xor2_1, two a21oi_1, two xnor2_1, two nor2_1, nand2_1 and
nand2b_1, all in the bench's cell list). The figures below come from the
same ``spec`` check, with c53_1 drawn in 57 sites (64 transistors,
:doc:`cells`).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - c53_1
     - typ
     - slow
     - limit
     - result
   * - delay ratio
     - 0.970
     - 0.986
     - 1.0
     - met
   * - energy ratio
     - 0.841
     - 0.854
     - 1.0
     - met
   * - leakage ratio
     - 0.721
     - 0.696
     - stretch
     - met
   * - delay ratio against the goal
     - 0.970
     - 0.986
     - 0.8 (stretch)
     - not met

The worst arc of c53_1 is I3 falling with I1 high and I0, I2 and I4 low, to X2
falling at typ (574.1 ps), and I3 rising with I0, I2 and I4 high and I1 low,
to X2 falling at slow (915.3 ps). That of the composition is I0 falling with
I1, I2 and I3 high to X2 rising at both corners (591.8 ps and 928.3 ps). The
mean energy over the 256 vectors is 89.46 fJ against 106.41 fJ at typ and
70.98 fJ against 83.10 fJ at slow, and the mean leakage 1047.3 pW against
1452.4 pW at typ. The bench timed 18 and 14 transitions of c53_1 finely, and
12 and 10 of the composition. The work of the five drawn cells was 408,976
transitions times transistors a corner, against the limit of 480,000.

Before and after the search
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench before the search (``python benches/versus_kit.py --corner CORNER``
at commit 73b9ff7) and the bench with it (the same command with ``--arcs`` at
commit 57aabee) ran on 2026-12-21 from 13:07 to 13:21 UTC, old and new in turn
at each corner, on the same two cores (``taskset -c 5,6``, so two ngspice slots
each) and on the same netlists: the drawn cells as extracted for the main
build and the kit cells from ``signoff extract signoff/treslice.toml``.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - ratio
     - typ, before
     - typ, after
     - slow, before
     - slow, after
   * - xor2_1 delay
     - 1.0117
     - 1.0121
     - 1.0125
     - 1.0131
   * - xor2_1 energy
     - 1.0181
     - 1.0181
     - 1.0208
     - 1.0208
   * - xor2_1 leakage
     - 0.9698
     - 0.9698
     - 0.9433
     - 0.9433
   * - ha_1 delay
     - 1.0236
     - 1.0241
     - 1.0254
     - 1.0259
   * - ha_1 energy
     - 1.0332
     - 1.0332
     - 1.0358
     - 1.0358
   * - ha_1 leakage
     - 0.9827
     - 0.9827
     - 0.9674
     - 0.9674
   * - fa_1 delay
     - 1.0081
     - 1.0067
     - 1.0209
     - 1.0194
   * - fa_1 energy
     - 0.8800
     - 0.8800
     - 0.8766
     - 0.8766
   * - fa_1 leakage
     - 0.6926
     - 0.6926
     - 0.6157
     - 0.6157
   * - c43_1 delay
     - 0.7279
     - 0.7279
     - 0.7336
     - 0.7336
   * - c43_1 energy
     - 0.8201
     - 0.8201
     - 0.8249
     - 0.8249
   * - c43_1 leakage
     - 0.7186
     - 0.7186
     - 0.6685
     - 0.6685

Energy and leakage do not move, because their runs are the same. Every delay
ratio moves by less than 0.2 %. The delays that move are those of the walk's
first transitions, which the earlier bench timed from the operating point and
the bench now enters through the walk's own states. B rising with A low, the
worst arc of xor2_1 and ha_1 on both sides, is the walk's first transition of
a 2-input function (xor2_1 205.3 against 205.4 ps at typ, ha_1 217.8 against
218.3 ps and its composition 212.8 against 213.2 ps), and CI rising with A and
B low, the worst arc of the fa composition, that of a 3-input one (350.4
against 350.9 ps). The worst arcs themselves are the same as before.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - run
     - typ, before
     - typ, after
     - slow, before
     - slow, after
   * - ngspice runs
     - 24
     - 32
     - 24
     - 32
   * - transitions timed at 2 ps
     - 208
     - 62
     - 208
     - 58
   * - states simulated at 2 ps
     - 216
     - 158
     - 216
     - 155
   * - wall seconds
     - 216
     - 216
     - 202
     - 165
   * - ngspice seconds
     - 422
     - 417
     - 384
     - 319
   * - of them search, energy, leakage, 2 ps
     -
     - 59, 171, 7, 179
     -
     - 50, 127, 6, 136

On these four cells the search saves little: the 2 ps runs hold 158 states
against 216, and the search and the lead-in take most of the difference back.
The energy runs, which are the same on both, take 40 % of the time. The saving
grows with the inputs, because the search costs about a quarter of the 2 ps
timing for each transition (17 to 25 s for the 64 transitions of a side of
c43_1, against 75 to 97 s at 2 ps) and the transitions timed finely grow far
more slowly than the n times 2 to the n that the search runs.

``signoff run signoff/treslice.toml --only spec`` at commit a063290, both
corners side by side on three cores with three slots between them, printed
the same twelve ratios at each corner as the runs above on two slots, and its
``spec`` check took 290 s.

