Tree planner
============

``treslice/tree.py`` plans the reduction of an unsigned N x N product for N
from 2 to 32. Partial-product bits sit in columns by weight, and each stage
covers every column's bits with counters or passes them. A counter's outputs
go to columns j, j + 1 and j + 2 of the next stage, least significant first,
and the tree ends when no column holds more than two bits. A ripple adder
then adds the last two rows. The plan is a networkx graph of bits and
counters, built in a fixed order, so every run gives the same plan and the
same netlist.

Stage rule
----------

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - strategy
     - counters
     - rule for one stage
   * - conventional
     - fa, ha
     - Dadda: full adders, and a half adder where one bit too many is left,
       until every column with the carries from the column below is no
       higher than the next of the heights 2, 3, 4, 6, 9, 13, 19, 28
   * - compressor
     - c73, c53, c43, fa, ha, or a set given with ``--counters``
     - the least height target that every column of the next stage meets,
       counting the outputs that arrive from the two columns below

The compressor rule tries the targets 2, 3 and so on up to Dadda's next
height. For each target it covers the columns from the least significant up.
A column's excess is its own bits plus the outputs already sent to it from
below, less the target, and the column takes the cover that removes at least
that many bits with the fewest bits sent to higher columns, then the fewest
counters, then the least area, then the order c73, c53, c43, fa, ha. A
counter removes its inputs less one from its column (a 5-3 removes four, a
full adder two). No cover may send a bit above weight 2N - 1, because the
product has no such bit. If no target up to Dadda's next height can be met,
the stage is covered by Dadda's rule, which always reaches it.

The areas that break ties are those of the kit compositions in
*Comparison with the kit*, held in a fixed table in the planner. A plan
therefore does not change when a counter is drawn. Two covers can still tie
on area: a 5-3 and a half adder cost 145.152 um² as do a 4-3 and a full
adder, and the fixed order takes the 5-3.

A counter set must hold fa and ha, because Dadda's rule and the last stages
need a three-input and a two-input counter. An empty set, an unknown counter
or a set without fa or ha fails with a message that names the fault, and the
conventional strategy takes fa and ha only. The set, in the fixed order
whatever order it was given in, is written into the netlist's first line.

The fallback is not idle. With the set c43, fa, ha the second stage of the
9 x 9 plan takes a 4-3 in place of a full and a half adder wherever both
clear three bits, since both send two bits up and the 4-3 is one counter.
Their third outputs and the carries then reach column 8 as three bits onto
six, which no cover brings down to 4, and no lower target is met either. That
stage is covered by Dadda's rule, and the plan takes 4 stages like the
conventional one. ``python -m treslice.tree`` prints the rule of every stage.
Over N from 2 to 32 the fallback covers a stage of 15 plans with the set
c43, fa, ha and of 6 with c73, c43, fa, ha, and of none with a set that holds
c53.
``tests/test_tree.py`` checks that the compressor plan
never takes more stages than the conventional one, for every N from 2 to 32
and each of the eight counter sets that hold fa and ha, and that every plan
gives every product for N up to 5 and the fixed 16 x 16 and 32 x 32 vectors.

The reference *A 1.2-ns 16 x 16-bit binary multiplier using high speed
compressors* (section IV) chooses one 7-3 and one full adder for column 10 of
the 16 x 16 product (ten bits, five out) and two 7-3 counters with two passed
bits for column 16 (sixteen bits, eight out). The single-column function
``cover`` answers both and is kept apart from the stage rule.

Critical-path estimate
----------------------

The estimate is the longest path from a partial product to a product bit.
Each cell on it adds its input to output delay for that pin pair, the greater
of rise and fall over the pair's timing groups, read from the typical Liberty
at an input slew of 0.0966 ns and a load of 0.0234 pF (the point of the
Verilog delays). The counters of the tree and the cells of the ripple adder
are summed the same way, and the AND gates of the partial products are left
out. Every cell sees the same slew and load, so the estimate ranks plans and
is not a timing figure of a placed block. A plan with a cell that the Liberty
lacks gets no estimate, and the reason names the cells. A missing arc, a
garbled table or a missing file fails.

``tests/test_tree.py`` compares the estimate of the 3 x 3 conventional plan
on a small Liberty written by the test with a sum worked by hand: 0.230 ns
(half adder B to S) + 0.180 ns (full adder A to CO) + 0.150 ns (CI to CO) +
0.260 ns (CI to S) = 0.820 ns to p[4], with both edge orders.

Study
-----

The figures below are from ``python -m treslice.tree --width N --counters
SET`` on the committed LEF and typical Liberty, run on 2026-12-22 with the
48-transistor c43_1 and the 64-transistor c53_1. Counter area
is the placement area of the tree's counters from their LEF and leaves out
the ripple adder, and the kit compositions column adds the composition areas
of the same counters. The longest path is counted in counters.

.. list-table::
   :header-rows: 1
   :widths: 9 20 7 8 24 12 10 10

   * - product
     - plan
     - stages
     - longest path
     - counters
     - counter area (um²)
     - kit compositions (um²)
     - critical path (ps)
   * - 8 x 8
     - conventional
     - 4
     - 4
     - 42 (35 fa, 7 ha)
     - 1676.5
     - 1943.2
     - 3398.8
   * - 8 x 8
     - compressor with c43, fa and ha (the block's set)
     - 4
     - 4
     - 42 (3 c43, 31 fa, 8 ha)
     - 1774.5
     - 2046.6
     - 3636.6
   * - 8 x 8
     - compressor, every counter
     - 3
     - 3
     - 33 (2 c73, 2 c53, 2 c43, 20 fa, 7 ha)
     - open
     - 2055.7
     - open
   * - 8 x 8
     - compressor without c73
     - 3
     - 3
     - 31 (8 c53, 5 c43, 13 fa, 5 ha)
     - 1919.6
     - 2222.6
     - 3440.8
   * - 16 x 16
     - conventional
     - 6
     - 6
     - 210 (195 fa, 15 ha)
     - 8818.0
     - 10260.4
     - 6941.0
   * - 16 x 16
     - compressor with c43, fa and ha
     - 6
     - 6
     - 204 (23 c43, 171 fa, 10 ha)
     - 9583.7
     - 11093.2
     - 7178.8
   * - 16 x 16
     - compressor, every counter
     - 4
     - 4
     - 107 (32 c73, 4 c53, 6 c43, 52 fa, 13 ha)
     - open
     - 11084.2
     - open
   * - 16 x 16
     - compressor without c73
     - 5
     - 5
     - 149 (58 c53, 8 c43, 70 fa, 13 ha)
     - 9997.3
     - 11668.4
     - 7080.9

The reference reports 5 stages for its compressor multiplier and 7 for its
conventional one at 16 x 16. Its compressor tree also uses a 6-3 counter,
which the library does not have. The plan with every counter takes 4, the
plan without c73 takes 5 and the conventional plan 6, one fewer than the
reference's because Dadda's rule with full and half adders is used in place
of chained 4-2 compressors. The reference's stage count is compared and not
required.

What is not estimated, and why: c73_1 is not drawn, so it has neither LEF nor
Liberty, and the compressor plans with every counter use it. Their placement
area and critical path stay open (pending row ``tree:counter_estimates``). The
plans without c73 are estimated from c53_1's LEF and Liberty: at 8 x 8 their
critical path is 42 ps longer than the conventional plan's in one stage
fewer, and at 16 x 16 it is 140 ps longer in one stage fewer, because c53_1's
input-to-X2 delay (about 0.5 ns) is close to that of two full adders. With c43, fa and ha the compressor
plan takes as many stages as Dadda's for 8 x 8 and 16 x 16, and its counters
cover more placement area and give a longer critical path than the
conventional plan's, because c43_1 (83.46 um²) is larger than the full and
half adder it replaces (65.32 um²) and its path from an input to X1 runs
through four gates (NAND2, OAI21, NOR2 and AOI21). The compressor plans of 8 x 8 use fewer counters
than the conventional one but more kit-composition area, since a 7-3
composition costs as much as 4.4 full adders. Whether the drawn counters
change that is the question of their area goals. The compressor rule with fa
and ha alone gives the same counters and critical path as Dadda's for both
sizes, and 6 stages for 16 x 16 with a first target of 11 where Dadda's is 13.
The critical path of the conventional plans lies mostly in the ripple adder
(11 of the 14 cells for 8 x 8), which the tree's rule does not change.

Block netlist
-------------

``python -m treslice.tree --width 8 --out mult8.v`` writes the structural
Verilog of ``mult8`` from the compressor plan with every counter: 64
sg13g2_and2_1 partial products, the plan's counters by their library names,
and a ripple adder of ha_1 and fa_1 with xor2_1 in column 15, whose carry out
is always 0. Counters that are not drawn yet (c43_1, c53_1, c73_1) keep their
names, so the same netlist serves once they exist. Their ports are I0 to I6
and X1 to X3, least significant first.

Two options prepare the netlist for a block. ``--buffer sg13g2_buf_4`` puts
the named kit buffer on each operand input, so that each drives its eight
partial products through one buffer. ``--spares xor2_1,ha_1,fa_1`` adds one
instance of each named cell, its inputs held low by a sg13g2_tielo of its
own and its outputs on nets that nothing reads. The first line of the netlist
records the counter set, the buffer and the spares. ``block/mult8/mult8.v`` is
written with ``--counters c43,fa,ha --buffer sg13g2_buf_4 --spares
xor2_1,ha_1,fa_1``, the counters that are drawn (see :doc:`block`). That plan
places 3 c43_1, and with it column 15 holds two bits, so the ripple adder
ends in an xor2_1 and the block uses every drawn row cell outside its spare
group too.

``tests/test_tree.py`` runs ``block/mult8/mult8.v`` through the gate-level
bench below over all 65,536 operand pairs, with a functional model of each
counter not drawn yet (written into the test's folder only), and simulates a
16 x 16 netlist in Icarus over 2,000 pairs from seed 1 plus the all-ones,
all-zeros and single-bit operands.

Gate-level bench
----------------

``python -m treslice.gatesim NETLIST`` simulates a multiplier netlist in
Icarus over every operand pair and compares each product with a * b. It
compiles the netlist with every model in ``verilog/``, the kit's whole
Verilog under ``$PDK_ROOT`` and any further folders given with ``--models``,
with the specify delays in force. The same bench reads the planner's netlist
and the final netlist that OpenROAD's ``write_verilog`` gives, with its port
buffers, tie cells, escaped names and, where they are kept, tap, fill, decap
and antenna instances.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``--top``
     - mult8
     - module under test, with ports ``a``, ``b`` and ``p``
   * - ``--width``
     - 8
     - operand width from 1 to 10, and the bench drives all 2^(2 x width)
       pairs
   * - ``--models``
     - none
     - further folders of Verilog models, for example functional models of
       counters that are not drawn yet
   * - ``--work``
     - a temporary folder
     - folder for the bench and the compiled simulation

Each pair is held for 20 ns. The kit's models carry no delays, so the
library's cells alone set the settling time of p, which is printed with the
result. The command exits with 1 in any of these cases:

- a wrong product, an X or Z on p counting as wrong
- a count of products other than 2^(2 x width)
- a change of p later than half the step
- no iverilog or vvp, a missing or unreadable netlist or model folder, or no
  module of the given name
- a compile or elaboration error, a warning in the netlist (a port of another
  width, for example) or a missing summary line

An undeclared net in the netlist is an error, so an escaped name such as
``\a[3]`` that stands for a bus bit fails instead of floating.

The figures below were measured at commit 32985fe on the project's machine,
while other jobs shared its eight cores.

.. list-table::
   :header-rows: 1

   * - netlist
     - products
     - wrong
     - p settled
     - run time
   * - ``python -m treslice.tree --width 8 --strategy conventional --name
       mult8 --out mult8.v``, then ``python -m treslice.gatesim mult8.v``
     - 65,536
     - 0
     - 3.151 ns
     - 3.2 s
   * - the compressor plan with every counter (``block/mult8/mult8.v`` at
       32985fe) with ``--models`` holding the planner's functional models of
       c43_1, c53_1 and c73_1
     - 65,536
     - 0
     - 3.238 ns
     - 3.6 s
   * - the conventional netlist with u_pp_3_5 replaced by
       ``assign pp_3_5 = 1'b0``
     - 65,536
     - 16,384
     - 3.151 ns
     - 3.3 s

``tests/cases/gatesim/openroad_mult4.py`` reads the planner's 4 x 4 netlist,
with its partial products under escaped names and its first ripple half adder
replaced by a full adder whose carry in is tied low, into OpenROAD with the kit's and the library's LEF and Liberty, places it with
taps, port buffers, a tie cell and fillers, and writes it back twice: whole,
and without the physical-only cells as ORFS writes ``6_final.v``. Both
netlists and a hand-written 2 x 2 netlist in the same form are simulated by
``tests/test_gatesim.py``.
