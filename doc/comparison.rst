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
in ``signoff/pending`` with these figures. The bench runs 18 ngspice runs for
each corner, at most two at a time, and took 52 to 75 s for each corner.

c43_1 is compared with its kit composition of ten cells (sg13g2_inv_1,
and2_1, xor2_1, a21oi_1, xnor2_1, nor3_1, o21ai_1 and nor2b_1, all in the
bench's cell list). The figures below come from signoff's ``spec`` check on
2026-12-21 at commit 657dea9, with c43_1 as drawn in 46 sites and extracted
by ``signoff extract``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - c43_1
     - typ
     - slow
     - limit
     - result
   * - delay ratio
     - 0.728
     - 0.734
     - 1.0
     - met
   * - energy ratio
     - 0.820
     - 0.825
     - 1.0
     - met
   * - leakage ratio
     - 0.719
     - 0.669
     - stretch
     - met
   * - delay ratio against the goal
     - 0.728
     - 0.734
     - 0.8 (stretch)
     - met

The worst arc of c43_1 is I1 falling with I0 and I2 high and I3 low, to X1
falling (449.7 ps at typ, 708.9 ps at slow). That of the composition is I0
rising with the other inputs high, to X2 falling (617.8 ps and 966.4 ps).
The mean energy over the 256
vectors is 61.77 fJ against 75.33 fJ at typ and 49.23 fJ against 59.68 fJ at
slow, and the mean leakage 818.7 pW against 1139.2 pW at typ. Both sides
search all 104 side states of their arcs. Before the layout existed the
bench ran once on a schematic netlist of the first 54-transistor circuit
(no wiring capacitance) and gave 0.651 and 0.641 in delay, 0.815 and 0.816
in energy.
