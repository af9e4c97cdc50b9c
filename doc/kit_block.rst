Kit-only block
==============

The library's block is compared with the block that the stock flow gives
without the library. That block is the same unsigned 8 x 8 product, written
as ``assign p = a * b`` in ``block/mult8_kit/mult8.v`` and built by the stock
ORFS flow on the platform ihp-sg13g2 with the kit's cells alone. It shares
the die, the core and the constraints of the library's block (``die.mk`` and
``constraint.sdc`` in ``block/mult8/``): a virtual clock of 5 ns, zero input
and output delay, inputs driven by sg13g2_buf_1 and 0.0234 pF on every
output, so every path runs from port to port.

``make kit-block`` empties ``build/kit_block/`` and runs the flow there to its
``finish`` stage on two threads, which writes ``6_final.odb``, ``6_final.v``,
``6_final.gds`` and, with the platform's RCX rules, ``6_final.spef``. It also
records the elapsed time of the whole run. ``make kit-block-report`` then
times the routed block at both corners with the timing and power script
below and writes ``block/mult8_kit/report.txt``. Both targets are run once
and their result is committed. Neither is part of CI.

Configuration
-------------

``block/mult8_kit/config.mk`` sets only what the comparison needs.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - variable
     - value
     - source
   * - ``DESIGN_NAME``
     - mult8
     -
   * - ``PLATFORM``
     - ihp-sg13g2
     -
   * - ``VERILOG_FILES``
     - ``block/mult8_kit/mult8.v``
     -
   * - ``DIE_AREA``
     - 0 0 119.04 117.18
     - ``block/mult8/die.mk``
   * - ``CORE_AREA``
     - 19.2 18.9 99.84 98.28
     - ``block/mult8/die.mk``
   * - ``SDC_FILE``
     - ``block/mult8/constraint.sdc``
     - ``block/mult8/die.mk``

Everything else is the platform's default. Synthesis is the flow's own: Yosys
``synth`` with the design flattened, the product mapped by Yosys's
``techmap`` with the flow's Kogge-Stone carry lookahead (no Booth encoding,
``SWAP_ARITH_OPERATORS`` and ``SYNTH_HIERARCHICAL`` unset), then ``abc`` with the flow's speed script
(``ABC_AREA`` 0) on the kit's typical Liberty. The floorplan uses the
platform's tracks (Metal2 at 0.42 um) and its tap script, which only cuts
rows, because the kit has no tap cell and every kit cell carries its own
ties. Placement density is 0.65, no metal fill is run and detailed routing
may take up to 64 iterations.

The platform takes the clock period for ``abc`` from the SDC with a pattern
that needs more text after the period, and the shared SDC ends its
``create_clock`` line at ``-period 5.0``, so ``abc`` runs without a delay
target. A synthesis of the same configuration with ``ABC_CLOCK_PERIOD_IN_PS``
set to 5000 wrote a ``1_2_yosys.v`` identical byte for byte, so the
configuration leaves this alone. Nothing in the flow failed and no other
setting was changed.

Results
-------

The figures below come from ``make kit-block`` at commit ce029e7 and
``make kit-block-report`` at commit f2497b9 on 2026-12-20. The report writer
changed between the two commits, and nothing the flow reads did.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - worst slack (ns)
     - 2.104
     - 0.438
   * - critical path, port to port (ns)
     - 2.896
     - 4.562
   * - total power at input activity 0.5 (uW)
     - 2327.5
     -

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - value
   * - cells of the final netlist
     - 524 (5170.2 um²)
   * - synthesised cells, before the flow's buffering
     - 498 (5222.9 um²)
   * - core area
     - 6401.2 um²
   * - utilisation
     - 80.8 %
   * - detailed route violations after iterations 0 to 3
     - 291, 106, 104, 0
   * - routed wire length
     - 8658 um, 3148 vias

Synthesis gave 498 cells, of which 34 were buffers up to sg13g2_buf_16.
Placement removed those buffers, put sg13g2_buf_1 on all 16 inputs and 16
outputs, and added 28 more sg13g2_buf_1 to repair fanout, so the final
netlist holds 60 sg13g2_buf_1. The critical path at typ runs from ``b[2]``
to ``p[11]`` through 18 cells, three of them buffers of the operand's
fanout.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - stage
     - elapsed (s)
   * - synthesis
     - 4.5
   * - floorplan
     - 2.9
   * - placement
     - 6.5
   * - clock tree (nothing to build)
     - 7.6
   * - routing
     - 408.7
   * - finish
     - 9.7
   * - sum of the steps
     - 439.9
   * - whole ``make kit-block``
     - 489

Routing dominates the run. Pin access took 107 s in global routing and
104 s in detailed routing, on the platform's Metal2 tracks at 0.42 um, for
which the kit's pins are not drawn, and each of the four detailed route
iterations took 40 to 50 s. No other tracks were tried on this block.

Timing and power script
-----------------------

``block/report.tcl`` is an OpenSTA script, run with one thread as
``sta -no_splash -exit block/report.tcl``. It takes its inputs from the
environment.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - variable
     - meaning
   * - ``CORNER``
     - ``typ`` or ``slow``, which picks the kit's
       ``sg13g2_stdcell_typ_1p20V_25C.lib`` or
       ``sg13g2_stdcell_slow_1p08V_125C.lib`` from the platform
   * - ``NETLIST``
     - the final netlist (``6_final.v``)
   * - ``SPEF``
     - its parasitics (``6_final.spef``)
   * - ``SDC``
     - the constraints (``block/mult8/constraint.sdc``)
   * - ``EXTRA_LIBERTY``
     - further Liberty files of the same corner, for example
       ``lib/treslice_typ_1p20V_25C.lib``; a file whose name ends in another
       corner is refused
   * - ``DESIGN``
     - the top module, mult8 unless given
   * - ``FLOW_HOME``
     - the ORFS flow directory, which holds the kit's Liberty

The library's block is timed at typ with

.. code-block:: sh

   CORNER=typ NETLIST=.../6_final.v SPEF=.../6_final.spef \
   SDC=block/mult8/constraint.sdc EXTRA_LIBERTY=lib/treslice_typ_1p20V_25C.lib \
   sta -no_splash -exit block/report.tcl

The script prints one line for each figure (``worst_slack_ns``,
``critical_path_delay_ns``, ``cell_area_um2``, ``total_power_w`` and the
others), a ``cell_kind`` line for each cell type with its count and area, a
``path_cell`` line for each cell of the critical path with its delay from
input pin to output pin, then ``report_checks`` of the worst path with nets,
capacitance, slew and fanout, and ``report_power``. The critical path delay
is the arrival time at the worst path's endpoint, which includes the input
driver and every wire. Cell area is the sum of the Liberty areas of the
netlist's cells, so the flow's fill cells, which the final netlist leaves
out, are not counted.

Every primary input is given an activity of 0.5, one transition every two
cycles of the SDC's 5 ns clock (10^8 transitions per second), and OpenSTA
propagates transition densities through the logic from there. The
propagation counts every sensitised input transition as a separate output
transition, as if every glitch reached full swing, so deep XOR logic gets
high densities. On this block the output ``p[10]`` gets 13.5 transitions a
cycle, where its zero-delay value can change at most once a cycle. The total
power therefore overstates what the block would draw, and it serves to rank
the two blocks, whose figures are made the same way.

The script exits with an error when an input is missing or unreadable, when
the corner is neither typ nor slow, when a cell has no Liberty view (OpenSTA
would otherwise time it as a black box), when any driver lacks parasitics in
the SPEF, when the SDC defines no path or more than one clock, and when the
power terms do not add up to the total.

Hand check
----------

The delays that ``report_checks`` lists for the typ critical path add up to
the reported arrival of 2.8963 ns: 18 cell delays of 2.8653 ns, 19 wire
delays of 0.0166 ns and the input driver's 0.0142 ns give 2.8961 ns, and the
0.2 ps left is the rounding of 38 figures to 0.1 ps. The last cell,
``output19`` (sg13g2_buf_1), sees an input slew of 0.0700 ns and a load of
0.0253 pF. Bilinear interpolation in the kit's typical ``cell_rise`` table
between slews of 0.0186 and 0.0966 ns and loads of 0.0234 and 0.039 pF gives
0.1430 ns, against 0.1424 ns from OpenSTA, which drives the wire's RC network
with an effective capacitance below the lumped 0.0253 pF.

The switching power of the input buffer ``input11`` was checked the same
way. Its output net ``net11`` carries 0.015701 pF (pins and wire) at the
input's density of 10^8 transitions per second, and 0.5 x 0.015701 pF x
(1.2 V)² x 10^8 /s = 1.1305 uW, which equals OpenSTA's 1.130475 uW.
