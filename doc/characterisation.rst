Characterisation
================

``python -m treslice.char`` (``make lib``) reads the netlists that
``signoff extract`` writes into ``build/extracted/`` and writes one Liberty
file for each corner. The two corners run at once, each in a process of its
own with one ngspice thread (the shared library ``libngspice``, loaded once)
and a folder of its own under ``build/char/``. ``make lib`` writes into
``build/lib/``, signoff's ``rebuilt`` check compares that with the committed
``lib/``, and ``make update-lib`` copies it there.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 14 38

   * - corner
     - models
     - supply
     - temperature
     - Liberty
   * - typ_1p20V_25C
     - mos_tt
     - 1.20 V
     - 25 C
     - ``lib/treslice_typ_1p20V_25C.lib``
   * - slow_1p08V_125C
     - mos_ss
     - 1.08 V
     - 125 C
     - ``lib/treslice_slow_1p08V_125C.lib``

The libraries use the kit's units (ns, pF, pW, and pJ for internal energy)
and thresholds (delay at 50 %, slew from 20 to 80 %). The tables are 5 x 5 on
five of the kit's seven index points each way: input slew 0.0186, 0.0966,
0.3294, 1.263 and 2.5074 ns, and load 0.001, 0.0234, 0.0648, 0.18 and
0.3 pF. The input is a straight ramp whose 20 to 80 % time equals the slew
index.

Procedure
---------

For each cell the runs are:

1. Leakage, one operating point for every input state, given as a
   ``leakage_power`` group with its ``when`` and as their mean.
2. A search for each input: one transient at the middle grid point (0.3294 ns,
   0.0648 pF) that sets each side state in turn, lets the outputs settle, and
   moves the input up and down. It gives the delay of every output edge in
   every side state, and the input's rise and fall capacitance as the charge
   drawn from its source over the swing (the greatest over the states).
3. Each input keeps the fewest side states that hold, for every arc and
   output edge, a state tied for the slowest. A state whose delay lies within
   ``TIE`` (1 %) of the slowest counts as tied. Twin states, such as I2 or I3
   high under the same half adder of c43_1, lie 0.01 to 0.3 % apart, and
   without the margin each twin is kept for the edges where it happens to be
   the slower. For each arc and edge, its kept state and the slowest state
   that is not tied with the slowest are timed again at the four corners of
   the grid (case R2.2 of the design review). ``merge`` then chooses the
   fewest states, among those timed at the corners, that hold a tied slowest
   state of every arc and edge at the middle point and at each corner, trying
   the slowest state of the most constrained arc first. An input keeps at
   most ``KEPT`` (6) states, and the merge fails with the cell and the input
   where it needs more. Every arc takes the kept states of its input that its
   ``when`` allows.
4. The grid: one transient for each input, kept state and grid point, with
   a rising and a falling input edge, measuring every output that switches.
   Each table entry is the arc's greatest delay over its kept states, with
   the slew and internal energy of that state. An edge's window is the input
   ramp and a tail. At the grid's corners the tail is the full one, 1.5 ns
   and 30 ns for each pF of load. At the inner points it is twice the time
   after the ramp that the outputs of the input's kept states took at the
   corners to come within ``SETTLED`` (2 %) of their rails, the greater of the
   two slews and straight between the lightest and the heaviest load, where
   that is shorter than the full tail. An inner run whose outputs are not
   within 2 % of their rails over the last quarter of its tail runs again with
   the full tail.

An arc that holds for only some side states (XOR arcs, the sum arcs of the
adders and every arc of a counter) is split by sense, and each part carries a
``when`` condition naming its states. Internal energy is the supply energy of
an edge's window less leakage over the window and less C·V² of every load that
the supply charges. Where one input edge switches several outputs (both outputs
of an adder, or X1, X2 and X3 of a 4-3 counter whose count passes from three to
four), the energy is shared equally among their arcs, so that a timer which
adds them gets the whole. tap and fill_1 are cells with their area and power
pins only.

Each output's function is written once in the cell's module and goes into the
Verilog model as an ``assign`` and into the Liberty file as the pin's
``function``. Verilog and Python bind ``&`` before ``^``, and Liberty, as
OpenSTA reads it, binds ``^`` before ``&``, so the functions are written with
parentheses. Before any run, ``check_functions`` evaluates each function in
every input state both ways, and characterisation fails if the two readings
differ.

A 4-3 counter has eight side states for each input, so its search takes 32
pulses in four transients. Each input has five arcs (X1 and X2 in either
sense, X3 positive only). The positive X1 arc holds where the other inputs
have an even count of ones, the positive X2 arc where they have exactly one and
the X3 arc where they have three, so no two states cover an input and at least
three states are kept for each input.

Runs
----

Each cell's netlist is loaded once in a corner's session, with the kit's model
section, its input sources, a load on every output (in every transient each
output carries the grid point's load, the outputs that a table does not
measure as well as the one it does) and ``.options reltol=1e-5 trtol=1``.
Between runs only the sources' waves (``alter`` of each PWL), the loads
(``alter`` of each capacitance) and the analysis change. ngspice's ``alter``
reads about 1000 characters of a vector and drops or garbles the rest without
an error, so a wave longer than ``ALTER_CHARACTERS`` (800), such as a search
wave, goes into a deck of its own, and the next run loads the cell's deck
again. An operating point keeps the DC value that the last ``alter`` gave a
source, so every leakage point sets each input itself.

After each run every input is compared with its wave at each of the wave's
corners, within 0.1 % of the supply, and every load's capacitance is read
back from ngspice. A source or a load that kept its old value fails the run,
and ``tests/test_char.py`` shows both, with the commands that set them
dropped on purpose, on an inverter of the kit's devices.

The step limit is 15 ps plus 0.6 % of the input slew, the fastest output edge
(20 to 80 %) at no load in the drawn cells' tables, plus 0.375 ns for each pF
of load, an eighth of what a pF adds to that edge. ngspice's truncation-error
control sets shorter steps where the waveforms bend. A step of the whole
edge at the heaviest load put the internal energy of c43_1's falling inputs
up to 4 % under the converged reference at the slowest slew. Output crossings
are read from the cubic through the two time points either side, and the
input's from the straight line, because a source is piecewise linear.

Every limit is a count. An input keeps at most ``KEPT`` (6) side states, the
search for the fewest states takes at most ``MERGE_STEPS`` (200,000) steps,
at most ``RERUNS`` (10) inner points of a cell run again with the full tail,
and a corner takes at most the runs of the cells' worst case. Before any run,
``most_runs`` counts each cell's worst case: its leakage points, its
searches, the points run again, and for each input ``KEPT`` states at the 21
inner points and, at the 4 corners, the states of the first merge and one
more for each arc and edge of more than one state (all of an input's states
where it has fewer). Each corner prints that count beside ``MAX_RUNS``
(1900), the runs of the 12-minute budget at the measured 0.37 s a run. With
c53_1 the count is 2212, over the budget, which ``signoff/pending`` holds
open (``budget:characterisation``, and :doc:`budget`, c53_1). A run past the
count, more points run again than ``RERUNS``,
an ngspice error, a missing vector, an input or a load that did not take its
value, an output that does not cross 50 % or does not settle in its window,
and a netlist that does not hold the cell each fail characterisation with a
message. Each cell's line in the log gives its runs, seconds, seconds a run,
kept states and points run again, and ``kept_states.txt`` in the corner's
folder lists the kept states of every input.

ngspice in shared mode became slower with every deck that read the kit's
``.lib`` file again (0.08 s to 0.8 s per load over 250 loads), so the model
section is read once by ``treslice.spice.library_section`` and goes into each
deck as lines.

.. list-table::
   :header-rows: 1
   :widths: 20 10 14 14 14 14 14

   * - cell
     - inputs
     - kept states, typ / slow
     - runs, typ / slow
     - seconds, typ / slow
     - earlier procedure, seconds
     - s a run, typ / slow
   * - xor2_1
     - 2
     - 4 / 4
     - 106 / 106
     - 8 / 8
     - 12 / 15
     - 0.08 / 0.07
   * - ha_1
     - 2
     - 4 / 4
     - 106 / 106
     - 14 / 14
     - 22 / 25
     - 0.13 / 0.13
   * - fa_1
     - 3
     - 10 / 10
     - 269 / 269
     - 73 / 76
     - 108 / 108
     - 0.27 / 0.28
   * - c43_1
     - 4
     - 17 / 18
     - 473 / 498
     - 251 / 264
     - 319 / 326
     - 0.53 / 0.53
   * - all four
     -
     -
     - 954 / 979
     - 347 / 361
     - 462 / 473
     - 0.36 / 0.37

These figures come from ``python -m treslice.char --out build/lib`` (both
corners at once under ``taskset -c 0,1``) on the working tree of this change
on 2026-12-21, on the netlists of ``signoff extract``. The earlier procedure
(commit a20288a) ran at the same time under ``taskset -c 2,3`` on the same
netlists and took 474 s for both corners against 362 s. Two more cores were
busy with the stand-ins of :doc:`budget`. The runs that are neither leakage,
search nor grid are states timed at the grid's corners only. ``MAX_RUNS``
(1900) times the mean of 0.37 s a run lies within the 12 minutes of a corner,
and the cells' worst case by ``most_runs`` is 1215 runs.

Accuracy
--------

``python benches/char_reference.py --corner CORNER`` runs every input of
xor2_1, ha_1, fa_1 and c43_1 under every side state at the four corners and
the middle point of the grid twice, once as characterisation runs it and
once as the converged reference: the same run with a step limit of a
sixtieth of 0.03 ns plus 10 ns for each pF and ``reltol`` 1e-4. The bar is
0.5 % or 1 ps in delay and slew, and 1 % or 0.5 fJ in internal energy. Both
corners ran for xor2_1, ha_1 and fa_1 on 2026-12-21, 260 runs each with the
c43_1 of that day, and no figure of the three lay outside the bar or above
0.72 of it. The drawn c43_1 ran again on 2026-12-22 (``--cells c43_1``, 160
runs a corner, on the extracted netlist of its 48-transistor circuit). Its
largest differences are below. Four energies at typ lie outside the bar, all
at the fastest slew and heaviest load, and stand open in ``signoff/pending``
(``char:reference_c43_1``).

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 14 14 18

   * - corner
     - kind
     - largest difference (where)
     - reference
     - ours
     - share of the bar
   * - typ
     - delay
     - c43_1 I0 to X1 falling, I1 and I2 high, at (0, 4)
     - 995.21 ps
     - 992.23 ps
     - 0.60
   * - typ
     - slew
     - c43_1 I2 to X1 falling, I0 and I1 high, at (4, 0)
     - 84.57 ps
     - 85.02 ps
     - 0.45
   * - typ
     - energy
     - c43_1 I2 falling, I0 and I3 high, at (0, 4)
     - 60.85 fJ
     - 60.20 fJ
     - 1.08
   * - slow
     - delay
     - c43_1 I1 to X1 falling, I0 and I3 high, at (0, 4)
     - 1636.50 ps
     - 1633.30 ps
     - 0.39
   * - slow
     - slew
     - c43_1 I3 to X1 falling, I0 and I1 high, at (4, 0)
     - 126.31 ps
     - 126.96 ps
     - 0.65
   * - slow
     - energy
     - c43_1 I3 falling, I0 and I2 high, at (0, 4)
     - 51.66 fJ
     - 51.44 fJ
     - 0.43

The four energies outside the bar at typ are I2 falling under I0 and I3 high
or I1 and I3 high (60.20 fJ against 60.85 fJ) and I0 rising under I1 and I2
high or I1 and I3 high (33.80 fJ against 34.33 fJ), 1.07 and 1.08 of the
bar.

Points are given as (slew index, load index). Before the step limit took an
eighth of the time a pF adds to an edge, three energies of c43_1 at the slow
corner, at the slowest slew and heaviest load, lay 1.5 to 2.3 times the bar
under the reference. A study of c43_1's I0 at the slow corner, at seven grid
points under two states, found every delay within the bar with a step of the
whole edge and ``reltol`` 1e-5, but slews up to 1.3 times the bar off while
crossings were read from a straight line between time points, and within
half the bar from the cubic.

The same bench compares two Liberty files with ``--before`` and ``--after``.
Against the earlier procedure's Liberty (commit a20288a, which the committed
``lib/`` held, equal to a fresh run of that commit) the largest changes are
below. They are reported, not gated, because the earlier procedure was itself
up to 1.4 % under a finer run at the heaviest load, and because a different
kept state changes a table entry and its energy with it.

.. list-table::
   :header-rows: 1
   :widths: 10 10 16 36 14 14

   * - corner
     - kind
     - entries past the bar
     - largest change (where)
     - before
     - after
   * - typ
     - delay
     - 384 of 1950
     - c43_1 I0 to X2 falling, positive arc, at (3, 4)
     - 2.2394 ns
     - 2.3162 ns
   * - typ
     - slew
     - 377 of 1950
     - ha_1 A to CO falling at (3, 2)
     - 0.2138 ns
     - 0.2101 ns
   * - typ
     - energy
     - 85 of 1950
     - c43_1 I2 to X1, rising output, at (2, 4)
     - 18.22 fJ
     - 11.27 fJ
   * - slow
     - delay
     - 207 of 1950
     - fa_1 A to S falling, negative arc, at (3, 4)
     - 1.8840 ns
     - 1.8552 ns
   * - slow
     - slew
     - 6 of 1950
     - ha_1 A to CO falling at (4, 2)
     - 0.3544 ns
     - 0.3524 ns
   * - slow
     - energy
     - 14 of 1950
     - c43_1 I1 to X1, rising output, at (3, 4)
     - 27.99 fJ
     - 26.88 fJ

xor2_1, ha_1 and fa_1 keep the same states as before (``kept_states.txt``
of both runs). c43_1 keeps other states at all four inputs at typ and at
three at slow. Five of the changes are twins across the 1 % margin (I2 high
and I3 low in place of I2 low and I3 high, under the same half adder), I0
keeps a fifth state (I3 alone high) in both corners, and the rest drop or
exchange a state. The largest delay change, c43_1's I0 to X2 at (3, 4), comes
from that added state. The committed ``lib/`` now holds the new Liberty, copied with ``make
update-lib``, and the Verilog delays in ``verilog/`` follow it (``make
update-views``). signoff's ``liberty``, ``arcs`` and ``rebuilt`` pass on it
(``signoff run signoff/treslice.toml --only liberty,arcs,rebuilt``, every
other item open on a pending row of a cell not drawn yet).

c53_1
-----

c53_1 keeps 6, 6, 6, 4 and 5 side states at typ and 6, 5, 6, 4 and 5 at slow,
at the cap on three inputs. signoff's ``arcs`` check (run of 2026-12-22 on
the 64-transistor circuit) finds three points where its Liberty lies under
the slowest side state:

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - arc, falling output
     - corner
     - slew, load
     - Liberty (ps)
     - signoff (ps)
     - side state
   * - I2 to X1
     - typ
     - 1.263 ns, 0.3 pF
     - 1433
     - 1811
     - I0, I1 high
   * - I3 to X1
     - typ
     - 0.3294 ns, 0.18 pF
     - 946
     - 1102
     - all low
   * - I3 to X1
     - slow
     - 0.0186 ns, 0.3 pF
     - 1812
     - 2472
     - all low

With I0 and I1 equal the half adder's s1b is high, and X1 falls through the
two series NMOS of the xor2's AOI21. With s1b low it falls through one NMOS
driven by the NOR2. The merge keeps the states that are slowest at the middle point and at the
corners among the chosen states and one more for each arc and edge, and the
series-NMOS state is not among them. Timed again with every state of each arc
at the grid's corners (the runs that ``most_runs`` already counts for c53_1),
from a copy of ``char.py`` outside the project on the 60-transistor circuit
before X2 read a copy of X3, the merge of I2 needed more than six states at
both corners. So the cap on kept states cannot hold c53_1's X1 arcs, and the
three points stand open in ``signoff/pending`` (``treslice:arcs:c53_1``). On
the block's tree path c53_1's outputs drive 0.0109 and 0.0131 pF (the hand
check of :doc:`block`), far from these points.

``python benches/char_reference.py --corner CORNER --cells c53_1`` ran every
input of c53_1 under every side state at the grid's corners and middle point
against the converged reference, on the extracted netlist of the 64-transistor
circuit, on 2026-12-22 (400 runs a corner, 260 and 249 s by the procedure in
use, 1543 and 1557 s for the reference). Delay and slew lie within the bar at
both corners (0.52 and 0.39 of it at typ, 0.49 and 0.56 at slow, the largest
-3.66 ps of 1488.0 ps for I1 to X3 falling at (0, 4) at slow). Internal
energy does not: 8 points at typ and 5 at slow lie outside 1 % or 0.5 fJ,
all on I0 or I1 falling at (4, 4), the slowest slew and heaviest load, and
ours above the reference. The largest is I1 falling with the other inputs
high, 64.73 fJ against 59.91 fJ at typ (8.04 of the bar) and 46.91 fJ
against 45.62 fJ at slow (2.59). The cause was not studied. The points stand
open in ``signoff/pending`` (``char:reference_c53_1``).

Unequal output loads
--------------------

A timer reads each output's table at that output's own load, whatever the
cell's other outputs drive, and every output of a drawn cell allows up to
0.3 pF (``max_capacitance``). A table therefore holds only where no output
drives a gate inside the cell, and ``Circuit.check`` refuses a circuit in
which one does. In c43_1 and c53_1, X2 reads x3i, a copy of X3 from a NOR2 of
its own, and not the X3 pin (:doc:`cells`).

``benches/output_loads.py`` (``make loads``, part of ``make test``) times
the X2 arcs of c43_1 and c53_1 from every state in which the count crosses
three and four, the states of X2's negative-unate ``when`` group (one state
for each input of c43_1, four for each input of c53_1), on the extracted
netlists at both corners. The
input slew is 0.0966 ns and the outputs carry three pairs of loads:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - X3
     - X2
     - X1
     - case
   * - 0.3 pF
     - 0.0234 pF
     - 0.0234 pF
     - X3 at the grid's heaviest load
   * - 31 fF
     - 5 fF
     - 5 fF
     - X3 on a c53_1 sum input and 20 fF of wire, X2 on a light net
   * - 1 fF
     - 0.3 pF
     - 1 fF
     - X2 heavy and X3 light

The slowest state of each arc and edge is compared with the Liberty table
read at X2's load, by interpolation between index points as a timer reads
it, against 5 % or 2 ps. The step fails where a cell lies outside the bar
and ``signoff/pending`` has no row ``loads:CELL``, and where a cell lies
within it and the row is still there. It takes 72 runs a corner, 34 and 39 s
on one core.

On the Liberty and netlists of this library (run of 2026-12-22), all 48
rows of c43_1 and all 60 of c53_1 lie within the bar at both corners. The
largest is 0.19 of the bar for c43_1 (I2 falling under I0, I1 and I3 high,
X2 rising, X3 at 31 fF: 331.9 ps simulated against 335.0 ps in the table
at slow) and 0.29 for c53_1 (I1 rising under I2, I3 and I4 high, X2
falling, X2 at 0.3 pF: 1039.3 ps against 1024.1 ps at typ). The bench's
figure at c43_1's I0 under the other inputs high is repeated by a second
simulation in *Study*.

Verilog delays
--------------

The Verilog model of each logic cell carries a ``specify`` block with a rise
and a fall delay for every input to output path, read from the typical
Liberty at the second slew and second load index (0.0966 ns, 0.0234 pF, about
the input slew and load of a cell that drives four sg13g2_inv_1). Where an arc
is split by sense, the path takes the greater of its parts. A cell that is
not in the Liberty yet gets its model without delays, and a test fails while
any logic cell lacks them.

Study
-----

signoff's ``arcs`` check simulates every delay and slew table again within
5 %, but pin capacitance, leakage and internal energy only within a factor of
1.35, and the ``versus_kit`` ratios not at all. Each of these was repeated at
one point by a second simulation. ``python benches/char_check.py --corner
CORNER`` runs batch ngspice decks of their own (the model section read by
``.lib``, ``.meas`` integrals, triggers and targets, an ``.op`` and a fixed
step of 1 ps for the delays) for xor2_1 at the middle point with B low, and
for c43_1's I0 to X3 with the other inputs high at 0.0966 ns and 0.18 pF, an
inner point of the grid, where X3 rises and falls in more than twice the time
in one sense than in the other. It also times c43_1's I0 to X2 under the same
state with X3 at 31 fF and X2 and X1 at 5 fF, a point of
``benches/output_loads.py`` (see *Unequal output loads*), beside the table
read at X2's load and beside that bench's own figure. The figures below are
from its runs on 2026-12-22 on the Liberty of the 48-transistor c43_1.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure (typ / slow)
     - Liberty
     - second simulation
     - ratio
   * - xor2_1 A rise capacitance (fF)
     - 4.839 / 4.644
     - 4.839 / 4.644
     - 1.000 / 1.000
   * - xor2_1 leakage, A = B = 0 (pW)
     - 167.8 / 661.6
     - 167.8 / 661.6
     - 1.000 / 1.000
   * - xor2_1 A to X rise energy, B = 0 (fJ)
     - 3.830 / 3.101
     - 3.822 / 3.094
     - 1.002 / 1.002
   * - c43_1 I0 to X3 rise delay (ps)
     - 1224.47 / 1917.54
     - 1224.62 / 1917.77
     - 0.9999 / 0.9999
   * - c43_1 I0 to X3 fall delay (ps)
     - 566.25 / 900.34
     - 566.29 / 900.51
     - 0.9999 / 0.9998
   * - c43_1 X3 rise slew (ps)
     - 1473.27 / 2286.20
     - 1473.23 / 2286.12
     - 1.0000 / 1.0000
   * - c43_1 X3 fall slew (ps)
     - 551.45 / 914.43
     - 551.23 / 914.14
     - 1.0004 / 1.0003
   * - c43_1 I0 to X2 rise delay, X3 at 31 fF, X2 at 5 fF (ps)
     - 228.35 / 339.21
     - 226.54 / 336.31 (output_loads: 226.6 / 336.1)
     - 1.0080 / 1.0086
   * - c43_1 I0 to X2 fall delay, X3 at 31 fF, X2 at 5 fF (ps)
     - 241.46 / 373.08
     - 242.33 / 373.90 (output_loads: 242.2 / 373.6)
     - 0.9964 / 0.9978

As a hand check of the capacitance, the four gates on A (0.55 and 0.74 um
NMOS, 0.84 and 1.12 um PMOS, 0.13 um long) hold 0.42 um² of gate, about
7.0 fF at full inversion with the oxides of the kit's models (2.24 nm NMOS,
1.97 nm PMOS). A swing through the thresholds charges only part of that, so
4.8 fF is of the right size, and a factor of 2 or a unit slip would show.

For versus_kit, ``python benches/versus_kit_check.py --corner CORNER``
repeats one delay with a deck of its own (``.meas`` trigger and target, both
edges) and one energy by a hand calculation: 10 fF more on X adds
66 rises x 10 fF x V² over 256 vectors.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure (typ / slow)
     - bench
     - second simulation or hand
     - ratio
   * - xor2_1 B rise, A low (ps)
     - 206.8 / 313.6
     - 206.83 / 313.56
     - 1.000 / 1.000
   * - xor2_1 B fall, A low (ps)
     - 195.6 / 298.2
     - 195.61 / 298.21
     - 1.000 / 1.000
   * - energy of 10 fF more on X (fJ per vector)
     - 3.7237 / 3.0149
     - 3.7125 / 3.0071 (hand)
     - 1.003 / 1.003
   * - kit sg13g2_xor2_1 leakage (pW)
     - 181.4 / 853.7
     - 184.8 / 861.6 (kit Liberty)
     - 0.982 / 0.991

The ratios themselves inherit these checks, because both sides go through the
same code.
