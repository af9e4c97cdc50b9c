Tree planner
============

``treslice/tree.py`` plans the reduction of an unsigned N x N product for N
from 2 to 32. Partial-product bits sit in columns by weight, and each stage
covers every column's bits with counters or passes them. A counter's outputs
go to columns j, j + 1 and j + 2 of the next stage, least significant first,
and the tree ends when no column holds more than two bits. The plan is a
networkx graph of bits and counters, built in a fixed order, so every run
gives the same plan and the same netlist.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - strategy
     - counters
     - rule for one column of one stage
   * - conventional
     - fa, ha
     - Dadda: full adders, and a half adder where one bit too many is left,
       until the column with the carries that arrive from the column below
       is no higher than the next of the heights 2, 3, 4, 6, 9, 13, 19
   * - compressor
     - c73, c53, c43, fa
     - the cover with the fewest bits into the next stage (counter outputs
       plus passed bits); a tie goes to fewer counters, then to outputs of
       lower weight

The reference *A 1.2-ns 16 x 16-bit binary multiplier using high speed
compressors* (section IV) chooses one 7-3 and one full adder for column 10 of
the 16 x 16 product (ten bits, five out) and two 7-3 counters with two passed
bits for column 16 (sixteen bits, eight out), and the compressor rule gives
both. A half adder takes two bits and gives two, so the compressor rule never
uses one.

Stage and counter counts
------------------------

``python -m treslice.tree --width N`` prints these counts. The longest path
is counted in counters from a partial product to the final adder.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 14 26 16

   * - product
     - strategy
     - stages
     - longest path
     - counters
     - reference
   * - 8 x 8
     - conventional
     - 4
     - 4
     - 42 (35 fa, 7 ha)
     -
   * - 8 x 8
     - compressor
     - 6
     - 6
     - 30 (3 c73, 4 c53, 23 fa)
     -
   * - 16 x 16
     - conventional
     - 6
     - 6
     - 210 (195 fa, 15 ha)
     - 7 stages
   * - 16 x 16
     - compressor
     - 6
     - 6
     - 106 (29 c73, 17 c53, 60 fa)
     - 5 stages

The conventional plans take the fewest stages that Dadda's heights allow
(16, 13, 9, 6, 4, 3, 2 and 8, 6, 4, 3, 2). The reference's conventional
multiplier takes 7 stages for 16 x 16 with chained 4-2 and 3-2 compressors,
one more than Dadda's rule.

The compressor plans differ from the reference in stage count. The per-column
rule looks at one column only, so the carries that a column receives from
the two columns below it in the same stage can lift it over two bits again,
and a full adder in each following stage moves a carry one column up. In the
8 x 8 plan the columns 12 to 14 end with such a chain, which makes six stages
where Dadda's rule needs four. For 16 x 16 the plan takes six stages against
the reference's five, which also uses a 6-3 counter that the library does not
have. The plans use about half as many counters as the conventional ones.
These differences stay in ``signoff/pending``.

Block netlist
-------------

``python -m treslice.tree --width 8 --out block/mult8/mult8.v`` writes the
structural Verilog of ``mult8`` from the compressor plan: 64 sg13g2_and2_1
partial products, the plan's counters by their library names, and a ripple
adder of ha_1 and fa_1 with xor2_1 in column 15, whose carry out is always 0.
Counters that are not drawn yet (c73_1, c53_1) keep their names, so the same
netlist serves once they exist. Their ports are I0 to I6 and X1 to X3, least
significant first.

``tests/test_tree.py`` simulates the netlist in Icarus with the library's
Verilog models, a functional model of each counter not drawn yet (written
into the test's folder only) and the kit's Verilog, over all 65,536 operand
pairs against the product, and a 16 x 16 netlist over 2,000 pairs from seed 1
plus the all-ones, all-zeros and single-bit operands. Both took under 3 s
with the rest of the planner's tests in the run of this change.
