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
   fewest states that hold a tied slowest state of every arc and edge at the
   middle point and at each corner, trying the slowest state of the most
   constrained arc first. Every arc takes the kept states of its input that
   its ``when`` allows.
4. The grid: one transient for each input, kept state and grid point, with
   a rising and a falling input edge, measuring every output that switches.
   Each table entry is the arc's greatest delay over its kept states, with
   the slew and internal energy of that state. The step limit follows the
   load of the point. An edge's window is the input ramp and a tail. At the
   grid's corners the tail is the full one, 1.5 ns and 30 ns for each pF of
   load. At the inner points it is twice the time after the ramp that the
   outputs of the input's kept states took at the corners to come within
   ``SETTLED`` (2 %) of their rails, the greater of the two slews and
   straight between the lightest and the heaviest load, where that is
   shorter than the full tail. An inner run whose outputs are not within 2 %
   of their rails over the last quarter of its tail runs again with the full
   tail.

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

Every limit is a count: ``MAX_RUNS`` (1400) runs in a corner, ``POINTS``
(600) printed points in a transient, a step limit of a fifteenth of the
fastest output edge that the load allows, and ``RERUNS`` (10) inner points
of a cell run again with the full tail. A run that goes past the count, more
points run again than ``RERUNS``, an ngspice error, a missing vector, an
output that does not cross 50 % or does not settle in its window, and a
netlist that does not hold the cell each fail characterisation with a
message. Before any run, the runs that the cells would take with every side
state kept and ``RERUNS`` points run again (``most_runs``) are compared with
``MAX_RUNS``, and characterisation fails at once if they could pass it. Each
cell's line in the log gives its runs, seconds, seconds a run, kept states
and points run again.

Fifteen steps an edge in place of thirty moved the delays and slews of
c43_1's I0 by at most 0.15 % (0.34 ps) and the internal energies by at most
0.05 %, at half the time of a run. These were single runs of ``run_point``
at the slow corner on 2026-12-21 under two side states, at 0.0186 and
2.5074 ns with 0.001 pF and at 0.3294 ns with 0.0234 pF. Ten steps an edge
moved them by up to 0.6 %. At the heaviest load the change is greater. In
the slow corner's run of :doc:`budget`, the c43_1 arc from I2 to X3, which has
a single state, lies 1.0 % under the run of the earlier procedure at
0.3294 ns and 0.3 pF, and no delay of c43_1 lies more than 1.4 % under it.

ngspice in shared mode became slower with every deck that read the kit's
``.lib`` file again (0.08 s to 0.8 s per load over 250 loads), so the model
section is read once by ``treslice.spice.library_section`` and goes into each
deck as lines.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - cell
     - inputs
     - kept states
     - runs
     - of which grid runs
   * - xor2_1
     - 2
     - 4
     - 106
     - 100
   * - ha_1
     - 2
     - 4
     - 106
     - 100
   * - fa_1
     - 3
     - 10
     - 269
     - 250
   * - c43_1
     - 4
     - 17
     - 473
     - 425

These are the kept states and runs of the slow corner in the first run on
the drawn c43_1 (commit 657dea9), 954 runs in 685 s against a budget of 12
minutes for each corner (see :doc:`budget`). The runs that are neither
leakage, search nor grid are states timed at the grid's corners only. c43_1's
schematic netlist had kept 19 states in 507 runs at commit a95f552.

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
CORNER`` runs a batch ngspice deck of its own (the model section read by
``.lib``, ``.meas`` integrals and an ``.op``) for xor2_1 at the middle point,
with B low.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure (typ / slow)
     - Liberty
     - second simulation
     - ratio
   * - A rise capacitance (fF)
     - 4.696 / 4.501
     - 4.697 / 4.501
     - 1.000 / 1.000
   * - leakage, A = B = 0 (pW)
     - 167.8 / 661.6
     - 167.8 / 661.6
     - 1.000 / 1.000
   * - A to X rise energy, B = 0 (fJ)
     - 4.453 / 3.659
     - 4.441 / 3.655
     - 1.003 / 1.001

As a hand check of the capacitance, the four gates on A (0.55 and 0.74 um
NMOS, 0.84 and 1.12 um PMOS, 0.13 um long) hold 0.42 um² of gate, about
7.0 fF at full inversion with the oxides of the kit's models (2.24 nm NMOS,
1.97 nm PMOS). A swing through the thresholds charges only part of that, so
4.7 fF is of the right size, and a factor of 2 or a unit slip would show.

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
