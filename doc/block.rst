Block mult8
===========

The block mult8 multiplies two unsigned 8-bit operands ``a`` and ``b`` into
the 16-bit product ``p``. It is the planner's netlist placed and routed by
ORFS with the library's cells beside the kit's, and it shows that the slices
abut, route and time in a real block. ``make block`` builds it in
``build/block/`` after the views and both Liberty corners, and every sign-off
run checks it in ``routed``.

Netlist
-------

``make netlist`` writes the netlist with
``python -m treslice.tree --width 8 --counters c53,c43,fa,ha --buffer
sg13g2_buf_4 --spares xor2_1,ha_1,fa_1``, and ``block/mult8/mult8.v`` is the
committed copy that signoff's ``rebuilt`` compares with it. The counter set
holds the counters that are drawn, and the compressor plan with them takes 3
stages and 31 counters, where Dadda's takes 4 (see :doc:`tree`). The cells that the plan's
block needs and that are not drawn yet have stand-ins from the kit.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - part
     - cells
     - in place of
   * - operand fan-out
     - 16 sg13g2_buf_4, one on each operand input
     - buf_4
   * - partial products
     - 64 sg13g2_and2_1
     -
   * - reduction tree
     - 8 c53_1, 5 c43_1, 13 fa_1 and 5 ha_1 in 3 stages
     - c73_1 of the compressor plan
   * - final adder
     - 1 ha_1, 13 fa_1 and the xor2_1 of column 15 as a ripple adder;
       ``p[0]`` is wired
     - fa_2 on the carry chain
   * - spare group
     - one xor2_1, ha_1 and fa_1, each with its inputs held low by its own
       sg13g2_tielo, outputs unused
     - inv_1 and tiehilo
   * - taps and fill
     - ``tap`` from the tap script, ``fill_1`` in every gap
     -

Column 15 of the plan holds two bits, so the ripple adder ends in an xor2_1.
The plan places both c53_1 and c43_1, so the spare group keeps its xor2_1,
ha_1 and fa_1 alone.

Flow
----

``make block`` runs ``make -C $FLOW_HOME ... finish`` on the platform
ihp-sg13g2 with two threads and ``WORK_HOME=build/block``. The files in
``block/mult8/`` set the flow up. ``BLOCK_COUNTERS`` and ``BLOCK_WORK`` build
the block of another counter set in a work area of its own, netlist and
report included, for example ``make block BLOCK_COUNTERS=fa,ha
BLOCK_WORK=build/block_faha``. The census of such a block stops at the
drawn row cell that it leaves out (c43_1 here), as it must.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - file
     - contents
   * - ``config.mk``
     - the netlist through ``SYNTH_NETLIST_FILES``, which skips synthesis;
       the library's LEF and GDS from ``build/``; the Liberty of both
       corners through ``ADDITIONAL_TYP_LIBS`` and ``ADDITIONAL_SLOW_LIBS``;
       the scripts below; ``FILL_CELLS = fill_1``; placement density 0.60.
       ``lef/treslice_site.lef`` is left out because the kit's technology
       LEF defines ``CoreSite``.
   * - ``die.mk``
     - die 119.04 x 117.18 um, core from (19.2, 18.9) to (99.84, 98.28) um
       (80.64 x 79.38 um, 21 rows). The core origin lies on a multiple of
       0.48 um, so slice pins meet the Metal2 tracks. The kit-only block uses
       the same file.
   * - ``constraint.sdc``
     - a virtual clock of 5 ns, zero input and output delay, inputs driven by
       sg13g2_buf_1 and 0.0234 pF on every output
   * - ``keep.tcl``
     - before floorplan: joins VDD and VSS with ``global_connect``, then sets
       ``dont_touch`` on every instance of the netlist, and stops the flow
       if any supply pin is left on no net
   * - ``tracks.tcl``
     - Metal2 and Metal4 at 0.48 um pitch and offset 0, Metal1, Metal3 and
       Metal5 at 0.42 um, TopMetal1 and TopMetal2 as the platform's
   * - ``tap.tcl``
     - ``tapcell -distance 15`` with ``tap`` as tap cell and end cap
   * - ``under_stripe.tcl``
     - before global placement: places the spare xor2_1, fixed, in a middle
       row with its X pin inside the first TopMetal1 stripe of the core,
       where the power grid puts a Metal2 pad on each rail

``global_connect`` skips an instance marked ``dont_touch``, so the supplies
are joined first (design review P2). ``dont_touch`` keeps the spare group,
the tie cells and the operand buffers, which the stock flow would purge or
remove, and keeps the resizer from changing any cell. A slice output
therefore drives its loads alone, and the flow adds no port buffers.

After the flow, ``make block`` runs the block's own checks. Each exits
non-zero on a finding or on an input it cannot read.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - command
     - checks
   * - ``python -m treslice.census``
     - every instance of the planner's netlist is in the final netlist under
       its own name and cell and is placed as that cell in the final DEF, no
       library cell was added, and every drawn row cell (xor2_1, ha_1, fa_1,
       c43_1, c53_1, tap, fill_1) is in the block. The kit's cells that the flow adds are
       allowed.
   * - ``python -m treslice.gatesim``
     - every one of the 65,536 operand pairs on the routed netlist
       ``6_final.v`` in Icarus, with the library's Verilog and the kit's
       whole Verilog (see :doc:`tree`)
   * - ``tests/block/wrong_product.py``
     - the same bench on a copy of ``6_final.v`` with ``u_pp_3_5`` replaced
       by a constant 0 must report wrong products (a deliberate test bug in
       a copy)
   * - ``python -m treslice.ties``
     - every device of ``6_final.gds`` within 18 um of a tie of its kind
       (see :doc:`ties`)
   * - ``python -m treslice.block_report``
     - writes ``build/block/report.txt`` with the figures below and the
       tree's arrival at the ripple adder (Tree delay below), timed by
       ``block/report.tcl`` at both corners (see :doc:`kit_block`);
       ``make update-block-report`` copies it to
       ``block/mult8/report.txt``

signoff's ``routed`` then checks that the block uses every row cell as now
drawn and that its GDS passes the kit's DRC deck and LVS. The rows of
``signoff/pending`` for this check name only the row cells that are not drawn
yet (design review B1), so the block's drc and lvs gate CI.

Results
-------

The figures come from ``make -o lib -o views -o extract -o netlist block``
at commit 0549d91 on 2026-12-22, with the views and Liberty of the c43_1 and
c53_1 whose X2 reads a copy of X3 (``build/block/report.txt``, committed as
``block/mult8/report.txt``).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - cell
     - plan
     - final netlist
     - placed
   * - c53_1
     - 8
     - 8
     - 8
   * - c43_1
     - 5
     - 5
     - 5
   * - fa_1
     - 27
     - 27
     - 27
   * - ha_1
     - 7
     - 7
     - 7
   * - xor2_1
     - 2
     - 2
     - 2
   * - tap
     -
     -
     - 99
   * - fill_1
     -
     -
     - 1535
   * - sg13g2_and2_1
     - 64
     - 64
     - 64
   * - sg13g2_buf_4
     - 16
     - 16
     - 16
   * - sg13g2_tielo
     - 3
     - 3
     - 3

The 132 cells of the netlist cover 3436.5 um² of the 6401.2 um² core
(53.7 %), and the flow reports 56.5 % with the taps. The detailed router
ended its passes with 14, 4, 1 and 0 violations and laid 4624 um of wire
with 766 vias. The gate-level run gave 65,536 products with none wrong, and
the copy with one partial product tied low gave 16,384 wrong. The worst tie
distance was 7.28 um for an NMOS and 7.35 um for a PMOS, both in fa_1
instances. The block with c43, fa and ha (commit 657dea9) had 143 cells on
3291.3 um², 3970 um of wire and 711 vias, and routed with 20, 6, 8 and 0
violations. The block with fa and ha alone (commit f9422d9) had 142 cells on
3178.8 um², 3788 um of wire and 663 vias, and routed with 20, 2, 7 and 0
violations.

Before xor2_1's X pin was moved into the Metal2 band, the first routed block
showed one DRC finding, M2.b at (32.64, 56.88) um, between the spare
xor2_1's X pin and the power grid's Metal2 pad under the stripe (design
review P1). With the pin in the band that finding is gone.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - timing, port to port, against 5 ns
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst slack (ns)
     - 2.073
     - 0.324
   * - critical path (ns)
     - 2.927
     - 4.676

The critical path at typ runs from ``a[3]`` through its sg13g2_buf_4, the
partial product ``u_pp_3_1``, the c43_1 ``u_s2_w4_c0`` (0.348 ns) and the
full adder ``u_s3_w4_c0`` of the tree's last two stages, then the final
adder's carry chain from ``u_add_4`` to ``u_add_14`` into the xor2_1
``u_add_15`` and ``p[15]``, 16 cells in all. The cell delays that
``report_checks`` lists add up to 2.888 ns of the 2.927 ns arrival, and the
rest is wire and input delay. The block with c43, fa and ha gave 3.073 ns at
typ and 4.926 ns at slow, and the block with fa and ha alone 2.892 and
4.613 ns. The block with c53 has one stage fewer, but its critical path
still starts low in the tree and runs along 12 cells of the carry chain, so
the tree's own delay (below) tells more about the counters. Power at typ with
every input at activity 0.5 is 1781.4 uW, against 1822.4 uW with c43, fa and
ha and 1717.3 uW with fa and ha alone.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - flow stage
     - elapsed (s)
   * - synthesis (the netlist copied)
     - 0.8
   * - floorplan, taps and power grid
     - 1.3
   * - placement
     - 1.9
   * - clock tree (nothing to build)
     - 2.5
   * - routing
     - 27.5
   * - finish
     - 3.9
   * - whole run of the flow, with its start-up
     - 68

Comparison with the kit-only block
----------------------------------

:doc:`kit_block` builds the same product from ``assign p = a * b`` through
the stock flow on the kit's cells alone, on the same die and with the same
SDC. Its figures come from ``make kit-block`` at commit ce029e7 and
``make kit-block-report`` at f2497b9.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - library block
     - kit-only block
   * - cells
     - 132
     - 524
   * - cell area (um²)
     - 3436.5
     - 5170.2
   * - utilisation of the same core
     - 53.7 %
     - 80.8 %
   * - detailed route violations per pass
     - 14, 4, 1, 0
     - 291, 106, 104, 0
   * - wire length, vias
     - 4624 um, 766
     - 8658 um, 3148
   * - critical path at typ (ns)
     - 2.927
     - 2.896
   * - critical path at slow (ns)
     - 4.676
     - 4.562
   * - total power at typ, input activity 0.5 (uW)
     - 1781.4
     - 2327.5
   * - whole flow (s)
     - 68
     - 489

The library's block takes 66 % of the kit-only block's cell area and 77 % of
its power, and is 1.0 % slower at typ and 2.5 % slower at slow. With c43, fa
and ha it was 6.1 % and 8.0 % slower, and with fa and ha alone it was as fast
as the kit-only block at typ (2.892 against 2.896 ns). The power figures come from OpenSTA's propagated activity, which
counts every glitch as a full transition (see :doc:`kit_block`), so they rank
the two blocks and are not a prediction of either. The kit-only block routed
on the platform's 0.42 um Metal2 tracks and the library's block on the
0.48 um tracks of ``tracks.tcl``, and the kit-only block's routing took most
of its run, mostly in pin access.

Tree delay
----------

The port-to-port critical path runs mostly through the ripple adder, so the
block report also gives the latest arrival at the adder's inputs. That figure
covers the operand buffers, the partial products and the reduction tree, and
none of the adder. ``block/report.tcl`` finds the adder in the routed netlist
as the instances that the planner names ``u_add_`` and a column weight. An
input driven by another adder instance belongs to the carry chain and is left
out, which leaves 29 inputs with c53 and c43, 29 with c43 alone and 28 with
fa and ha alone. The figure
is the greatest rise or fall arrival over those inputs, timed by OpenSTA on
``6_final.v`` with the flow's ``6_final.spef``, the parasitics of the critical
path. The report names the input and edge and lists the cells of the worst
path to it. A netlist without adder instances, an input that no timed path
reaches and an unreadable figure line stop the report with a message.
``--no-tree`` leaves the figure out of the kit-only block's report.

The block with c53, c43, fa and ha is that of the Results section. The other
figures of the table come from three runs. Both other library blocks were built
at commit 7efc284 without building the views and Liberty again (``-o lib``),
and the Liberty in ``build/lib/`` was the same as the committed ``lib/``. The
block with c43 came from ``make -o lib netlist block``. The block with fa and
ha alone came from ``make -o lib netlist block BLOCK_COUNTERS=fa,ha
BLOCK_WORK=build/block_faha``, whose census stopped at the missing c43_1. Its
gate-level run, tie check and report followed from ``make -i -o lib -o
block-flow block`` with the same variables. The kit-only block's critical path
is that of ``block/mult8_kit/report.txt`` (``make kit-block`` at ce029e7,
``make kit-block-report`` at f2497b9). That block is synthesised from
``a * b``, so it has no tree figure.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - block
     - critical path typ (ns)
     - critical path slow (ns)
     - tree arrival typ (ns)
     - tree arrival slow (ns)
     - latest adder input
   * - c53, c43, fa, ha
     - 2.9267
     - 4.6757
     - 1.5336
     - 2.4681
     - ``u_add_9/B``, rising
   * - c43, fa, ha
     - 3.0763
     - 4.9294
     - 1.4263
     - 2.2962
     - ``u_add_9/B``, falling
   * - fa, ha
     - 2.8726
     - 4.5905
     - 1.2866
     - 2.0697
     - ``u_add_7/B``, rising
   * - kit-only
     - 2.8963
     - 4.5617
     -
     -
     -

With c53 the tree takes 3 stages instead of 4 and still delivers its last bit
0.2470 ns later than with fa and ha alone at typ and 0.3984 ns later at slow.
Its latest path runs from ``a[3]`` through ``u_buf_a_3``, ``u_pp_3_5``, the
c53_1 ``u_s1_w8_c0`` (0.4720 ns from I2 to X1), the c53_1 ``u_s2_w8_c0``
(0.5146 ns from I2 to X2) and the full adder ``u_s3_w9_c0``. Each c53_1 takes
about as long as the two full adders of the fa and ha block's path (0.2545 ns
and about 0.27 ns each), because I2 first passes the mirror adder's sum,
whose three-transistor stacks are slow, and then the xor2 to X1, or the
xor2's NOR2, the NOR2 of ub, the NOR2 of x3i and the AOI21 of X2. With c43 the
tree delivers its last bit 0.1397 ns later than with fa and ha at typ and
0.2265 ns later at slow, and the critical path is 0.2037 ns and 0.3389 ns
longer. The latest path of the block with c43 runs from ``b[7]`` through
``u_buf_b_7``, ``u_pp_1_7``, the c43_1 ``u_s1_w8_c0`` (0.3870 ns from I0 to
X2) and three full adders. That of the block with fa and ha alone runs from
``b[7]`` through ``u_buf_b_7``, ``u_pp_0_7`` and four full adders, the first
taking 0.2545 ns. The critical paths of this run with c43 are 3 to 4 ps
longer than those of the Results section, from a route that ended its passes
with 22, 5, 8 and 0 violations.

The same lookup on the typ tree path of the block with c53 (the run of the
Results section) gave 1.5356 ns against the reported 1.5336 ns (+0.13 %),
each cell within 1.0 % (the kit's sg13g2_buf_4 at 0.1200 ns against
0.1188 ns), and the other output edge of c53_1's I2 to X2 reads 0.4791 ns
against 0.5146 ns. The two c53_1 on that path drive 0.0131 and 0.0109 pF. The typ tree figure of the block with
c43 was checked by hand. Each cell's
delay was taken from its cell_rise or cell_fall table, in the library's
typical Liberty or the kit's for the sg13g2 cells, at the input slew and the
total output load that ``report_path`` lists for the path in
``build/block/report_typ.txt``. The tables were interpolated bilinearly, and
only the timing groups whose timing_sense fits the input and output edges
were used, the greatest where more than one fits. The lookup used
``treslice.liberty`` from a few lines of Python that are not part of the
project. The last column gives the same arcs' table of the other output edge,
which a swapped edge would have read.

.. list-table::
   :header-rows: 1
   :widths: 15 15 14 10 10 12 12 12

   * - instance
     - cell
     - arc
     - input slew (ns)
     - load (pF)
     - sta (ns)
     - Liberty (ns)
     - other edge (ns)
   * - ``u_buf_b_7``
     - sg13g2_buf_4
     - A rise to X rise
     - 0.0326
     - 0.0347
     - 0.1046
     - 0.1059
     - 0.0926
   * - ``u_pp_1_7``
     - sg13g2_and2_1
     - B rise to X rise
     - 0.0504
     - 0.0081
     - 0.1051
     - 0.1054
     - 0.0942
   * - ``u_s1_w8_c0``
     - c43_1
     - I0 rise to X2 rise
     - 0.0453
     - 0.0129
     - 0.3870
     - 0.3872
     - 0.3645
   * - ``u_s2_w9_c0``
     - fa_1
     - A rise to S fall
     - 0.1511
     - 0.0117
     - 0.2887
     - 0.2894
     - 0.2984
   * - ``u_s3_w9_c0``
     - fa_1
     - B fall to S rise
     - 0.0650
     - 0.0110
     - 0.2690
     - 0.2691
     - 0.2473
   * - ``u_s4_w9_c0``
     - fa_1
     - B rise to S fall
     - 0.0690
     - 0.0111
     - 0.2492
     - 0.2492
     - 0.2706
   * - cells
     -
     -
     -
     -
     - 1.4036
     - 1.4062
     -

The drive of ``b[7]`` by the SDC's sg13g2_buf_1 (0.0175 ns) and the wires
(0.0051 ns), both as sta gives them, bring the hand figure to 1.4288 ns
against the reported 1.4263 ns, 0.18 % high. Every cell agrees within 1.3 %,
while the other output edge lies 3.4 % to 11.5 % away from sta's delay. The
greatest difference is on the operand buffer, which drives eight partial
products. sta times each routed net with an effective capacitance below the
total load used here, so a hand figure at the total load comes out slightly
high. The same lookup on the slow path of the block with c43 and the typ path
of the block with fa and ha alone came within 0.08 % and 0.09 % of their
reported arrivals.
