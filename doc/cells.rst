Cells
=====

The drawn cells are five logic cells, xor2_1, ha_1, fa_1, c43_1 and c53_1, and
the two cells that complete a row, tap and fill_1. All seven use the slice
frame, and the logic cells are placed and routed as :doc:`generation`
describes.

xor2_1
------

xor2_1 computes X = A xor B as a NOR2 whose output drives an AOI21, so that
X = not(A·B + not(A + B)). Both stages are static CMOS with ten transistors in
all, and A and B reach gates only. No input drives a source or drain, so an
input presents only gate charge and a testbench with ideal sources does not
flatter the cell's delay or energy (case R2.1 of the design review). A
transmission-gate XOR was set aside for that reason. The output is a restored
CMOS stage, and of the restored static forms of XOR this one has the fewest
transistors.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 12 14 14

   * - device
     - kind
     - drain
     - gate
     - source
     - width (um)
   * - MN1
     - nmos
     - nor
     - A
     - VSS
     - 0.55
   * - MN2
     - nmos
     - nor
     - B
     - VSS
     - 0.55
   * - MP1
     - pmos
     - pnor
     - A
     - VDD
     - 0.84
   * - MP2
     - pmos
     - nor
     - B
     - pnor
     - 0.84
   * - MN3
     - nmos
     - naoi
     - A
     - VSS
     - 0.74
   * - MN4
     - nmos
     - X
     - B
     - naoi
     - 0.74
   * - MN5
     - nmos
     - X
     - nor
     - VSS
     - 0.74
   * - MP3
     - pmos
     - paoi
     - A
     - VDD
     - 1.12
   * - MP4
     - pmos
     - paoi
     - B
     - VDD
     - 1.12
   * - MP5
     - pmos
     - X
     - nor
     - paoi
     - 1.12

Every device has a length of 0.13 um, with the NMOS bulk on VSS and the PMOS
bulk on VDD. The models are ``sg13_lv_nmos`` and ``sg13_lv_pmos``. The AOI21
has the kit's ``_1`` output drive. Each NMOS shares a gate column with the
PMOS of the same input, which gives five columns.

The NOR2 widths were chosen by ``benches/xor2_sizing.py``. It drives A and B
through the kit's sg13g2_buf_1 from 60 ps ramps, loads X with four
sg13g2_inv_1, and takes the worst delay of every arc from the buffer's input
and the mean supply energy of cell and buffers over 64 random vectors (seed
1). The sweep ran on schematic netlists against the kit's sg13g2_xor2_1, whose
own NOR2 widths (0.55 and 1.00 um) give ratios of exactly 1.000 there and so
check the bench. Ratios are ours over the kit's.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - NOR2 NMOS / PMOS (um)
     - delay, typ
     - energy, typ
     - delay, slow
     - energy, slow
   * - 0.55 / 0.74
     - 0.981
     - 0.977
     - 0.987
     - 0.977
   * - 0.55 / 0.84
     - 0.989
     - 0.986
     - 0.988
     - 0.986
   * - 0.55 / 1.00
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - 0.64 / 0.84
     - 0.976
     - 0.996
     - 0.973
     - 0.996
   * - 0.74 / 1.00
     - 0.975
     - 1.022
     - 0.971
     - 1.021

The same bench on the netlists that ``signoff extract`` writes for xor2_1 and
for the kit's cells ranks the sizes differently, because each size routes
differently. With the first router (full-height contact strips and Metal2
bars), 0.55 / 0.74 gave 1.035 and 1.025 at typ, 0.55 / 0.84 gave 1.020 and
1.030, 0.55 / 1.00 gave 1.029 and 1.040, and 0.74 / 1.00 gave 1.001 and 1.062
(delay and energy). The cell uses 0.55 / 0.84 um, which had the lowest product
of the two ratios after extraction.

xor2_1 is now routed on the slice grid on Metal1 alone, with no horizontal
Metal2 and no jumper, in 8 sites (3.84 x 3.78 um, 14.5152 um², the size of the
kit's sg13g2_xor2_1). Its X pin lies on the lowest slice track, so the pin's
Metal2 was then moved into the Metal2 band of :doc:`template`, from 0.22 to
1.06 um up to 0.43 to 1.27 um, with its Via1 and every other shape in place.
The table gives the figures of each step, from the netlists that ``signoff
extract`` wrote for the layout and for the kit's cells, and
``benches/xor2_sizing.py --extracted DIR`` at each corner. Wiring is the sum of
the extracted capacitors. The last step was measured on 2026-12-20 from
commit d7a5bde with the pin moved, with ``signoff run signoff/treslice.toml
--only drc,abutment,lvs,pex,lef,original,rebuilt,spec`` (``xor2_1.wiring_fF``)
and the bench on the netlists of that run. The same command and bench on
d7a5bde itself gave the slice-grid column again. The last column but one is
the cell after the two mends of :doc:`generation`, the orientation tie-break
and the notch fill between facing edges, measured on 2026-12-20 from commit
d8d9a66 with ``signoff run signoff/treslice.toml --only
drc,abutment,lvs,pex,lef,original,spec`` and the bench on the netlists of
that run. The same command on c316b0f gave the X pin column again.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - figure
     - first router
     - slice grid
     - X pin in the band
     - mended generator
     - kit sg13g2_xor2_1
   * - wiring capacitance (fF)
     - 4.29
     - 3.723
     - 3.722
     - 3.806
     - 3.31
   * - delay ratio, typ / slow
     - 1.020 / 1.022
     - 1.020 / 1.022
     - 1.020 / 1.023
     - 1.012 / 1.013
     - 1
   * - energy ratio, typ / slow
     - 1.030 / 1.031
     - 1.019 / 1.020
     - 1.019 / 1.021
     - 1.024 / 1.025
     - 1

The kit's cell measured 202.9 ps and 14.40 fJ per vector at typ and 306.9 ps
and 11.56 fJ at slow, and xor2_1 with the pin in the band 207.0 ps and
14.67 fJ, and 313.9 ps and 11.80 fJ. Moving the pin took 0.007 fF from X to
VSS and added 0.004 fF between X and nor, and X's wiring fell from 0.891 to
0.890 fF. The comparison bench (:doc:`comparison`) gives 1.019 and 1.022 in
delay and 1.016 and 1.020 in energy for this layout (1.0194, 1.0220, 1.0162
and 1.0198 as printed, against 1.0192, 1.0217, 1.0162 and 1.0197 before the
pin moved), over the specification's limit of 1.0.

On the mended generator the placer keeps the same column order (B and A of
the NOR2, then A, B and nor of the AOI21), but the orientation tie-break
moves the PMOS diffusion break. It lay between B and nor of the AOI21, where
it widened the NMOS drain that they share on X to the break pitch, and now
lies between the two A columns, where the NMOS share VSS. X's NMOS drain
area falls from 0.703 to 0.326 um² (Magic gives X 0.706 um² of drain in all,
against 1.084 um²), and X's wiring from 0.890 to 0.772 fF. The new route
lengthens the inputs, which rise from 0.710 to 0.817 fF (A) and from 1.208 to
1.418 fF (B), so the cell's wiring rises to 3.806 fF. The notch fill also
shortens some Metal1 fill shapes of this cell, and the two mends were not
measured apart. xor2_1 then measured 205.4 ps and 14.74 fJ at typ and
310.9 ps and 11.85 fJ at slow with ``benches/xor2_sizing.py``. The comparison
bench gives 1.012 at both corners in delay (1.0115 and 1.0124 as printed)
and 1.018 and 1.021 in energy (1.0179 and 1.0206). Its worst arc is still B
rising with A low, 205.3 ps against the kit's 202.9 ps at typ, and the
energy that it adds is mostly in the input buffers (8.92 against 8.77 fJ per
vector at typ), which drive the longer A and B. The delay is nearer the
limit and the energy farther from it, and neither meets it.

The A pin then moved 0.05 um up, from 1.24 to 2.08 um to 1.29 to 2.13 um, when
pins were kept out of the horizontal Metal2 levels (:doc:`generation`). The
``spec`` check at commit 657dea9 gives 1.0117 and 1.0125 in delay and 1.0181
and 1.0208 in energy for that layout.

Wiring study
~~~~~~~~~~~~

The xor2_1 wiring study looked for a layout that meets both limits. It built
79 candidates in a copy of the project, each through ``make views
CELLS=xor2_1``, ``signoff extract``, ``benches/versus_kit.py --cells xor2_1``
at both corners and ``signoff run --only drc,lvs``. Every candidate passed drc
and lvs. Widths, column orders and stack orders were set through a study copy
of ``treslice/cells/xor2.py``, and two generator changes were tried. The table
keeps the candidates that show where the limit lies. Wiring is the sum of the
extracted capacitors, and ratios are ours over sg13g2_xor2_1, typ / slow. The
study ran before the Metal2 band and before the two mends of
:doc:`generation`, so its candidates have their pins centred on the Via1,
and the first row gives the cell of commit c316b0f with its X pin in the
band.

.. list-table::
   :header-rows: 1
   :widths: 40 10 12 19 19

   * - candidate
     - sites
     - wiring (fF)
     - delay ratio
     - energy ratio
   * - this cell (NOR2 0.55 / 0.84 um)
     - 8
     - 3.722
     - 1.019 / 1.022
     - 1.016 / 1.020
   * - a diffusion break across a rail rather than X
     - 8
     - 3.812
     - 1.012 / 1.013
     - 1.018 / 1.021
   * - the same, NOR2 0.48 / 0.74 um
     - 8
     - 3.733
     - 1.021 / 1.024
     - 1.005 / 1.007
   * - the same, NOR2 0.64 / 0.84 um
     - 8
     - 3.814
     - 0.998 / 1.003
     - 1.028 / 1.031
   * - the same, the kit's NOR2 widths 0.55 / 1.00 um
     - 8
     - 3.790
     - 1.020 / 1.021
     - 1.027 / 1.030
   * - the kit's column order
     - 8
     - 4.195
     - 1.061 / 1.074
     - 1.024 / 1.026
   * - inputs kept within two columns, B at VDD in the NOR2, 0.55 / 0.77 um
     - 8
     - 3.791
     - 1.000 / 1.000
     - 1.005 / 1.008
   * - the same with 1.24 um on the AOI21's output PMOS
     - 8
     - 3.781
     - 0.986 / 0.986
     - 1.010 / 1.013
   * - the same order, NOR2 0.55 / 0.74 um
     - 9
     - 4.58
     - 1.022 / 1.034
     - 1.028 / 1.035

The two generator changes of the first study are now the orientation
tie-break and the notch fill of :doc:`generation`. The table's candidates
were built again on 2026-12-21 from commit d8d9a66 in a scratch copy of the
project, each through ``make views CELLS=xor2_1``, ``signoff extract
signoff/treslice.toml xor2_1``, ``python benches/versus_kit.py --cells xor2_1
--corner CORNER`` at both corners and ``signoff run signoff/treslice.toml
--only drc,lvs,pex`` (``xor2_1.wiring_fF``). A study copy of
``treslice/cells/xor2.py`` set the NOR2 widths, the order of the NOR2's PMOS
stack, the width of the AOI21's output PMOS and, where the row names one, a
fixed column order. The kit's column order is A and B of the NOR2, then A, B
and nor of the AOI21. The order that keeps the inputs within two columns is
B and A of the AOI21, B and A of the NOR2, then nor, with B's PMOS of the
NOR2 at VDD, so that X has a drain at each end of the NMOS row. The
candidate with the rail break is now this cell, which the placer and the
orientation tie-break give on their own, and the NOR2 sizes of the next three
rows were left to the placer in the same way. Every candidate passed drc and
lvs. The first study's wiring is given beside each row.

.. list-table::
   :header-rows: 1
   :widths: 36 8 11 11 17 17

   * - candidate on the mended generator
     - sites
     - wiring (fF)
     - first study (fF)
     - delay ratio
     - energy ratio
   * - this cell, the break across a rail (NOR2 0.55 / 0.84 um)
     - 8
     - 3.806
     - 3.812
     - 1.012 / 1.012
     - 1.018 / 1.021
   * - NOR2 0.48 / 0.74 um
     - 8
     - 3.729
     - 3.733
     - 1.021 / 1.024
     - 1.005 / 1.007
   * - NOR2 0.64 / 0.84 um
     - 8
     - 3.843
     - 3.814
     - 0.997 / 1.004
     - 1.027 / 1.030
   * - the kit's NOR2 widths 0.55 / 1.00 um
     - 8
     - 3.784
     - 3.790
     - 1.020 / 1.021
     - 1.027 / 1.029
   * - the kit's column order
     - 8
     - 4.180
     - 4.195
     - 1.029 / 1.041
     - 1.040 / 1.043
   * - inputs kept within two columns, B at VDD in the NOR2, 0.55 / 0.77 um
     - 8
     - 3.783
     - 3.791
     - 0.999 / 1.000
     - 1.005 / 1.008
   * - the same with 1.24 um on the AOI21's output PMOS
     - 8
     - 3.774
     - 3.781
     - 0.985 / 0.986
     - 1.010 / 1.013
   * - the same order, NOR2 0.55 / 0.74 um
     - 9
     - 4.681
     - 4.58
     - 1.033 / 1.036
     - 1.040 / 1.044

Against the first study, the wiring of each candidate moves by less than
0.03 fF and its ratios by at most 0.001, with two exceptions. The kit's
column order is 0.032 and 0.033 faster and 0.016 and 0.017 higher in energy,
and the 9-site candidate now routes with eight pieces of horizontal Metal2
and 0.10 fF more wiring. The first study needed the notch fill to route the
kit's order, but the unmended drawer of c316b0f already routes it in 8
sites, so the test of the notch fill uses another order (the AOI21 first, in
9 sites). The inputs-within-two-columns candidate at 0.55 / 0.77 um meets the
delay limit at both corners (0.9994 and 0.9996 as printed), and with 1.24 um
on the output PMOS by a wider margin, but both miss the energy limit.

No candidate meets both limits at both corners. The slowest arc is the same
in nearly all of them: B rising with A low, where nor falls through the
0.55 um NMOS and X rises through two series PMOS. The exceptions are the
kit's column order at both corners and NOR2 0.64 / 0.84 um at slow, whose
slowest arc is A falling with B low. Sizing trades delay for
energy, at about 2.4 parts of delay for one of energy, and the output stage
may not go below the kit's ``_1`` widths, so the worse of the two ratios
stays above 1.005. The remaining gap is wiring. In the best candidate X
carries 1.100 fF against 0.640 fF in the kit's cell, because its drains lie
at both ends of the cell. In the first study, X's wiring set to the kit's
value in the extracted netlist of that candidate gave 0.979 / 0.978 in delay
and 0.990 / 0.993 in energy. Other orders that keep X short pay 0.4 to
0.6 fF more on A, B or nor. The kit joins each input's two gates with bent
poly and has its pins on Metal1, where this generator uses straight poly,
pads on Metal1 and every pin on Metal2 with a Via1.

The best candidate is not adopted, because it misses the energy limit too and
needs a column order that the placer does not choose on its own. The
specification rows stay in ``signoff/pending`` with the figures of this cell
and of the study's best candidate.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - specification row
     - limit
     - result
   * - ``xor2_1.area_um2`` (goal)
     - 14.5152 um², the kit's sg13g2_xor2_1
     - 14.515 um², met
   * - ``xor2_1_area_goal``
     - 11.6122 um², 80 % of that area
     - not met

xor2_1 fixes no pin track, so the router places each pin on an inner track
within one track of its net's devices. X has its Via1 on the lowest slice
track (0.64 um), and its rectangle is moved up into the Metal2 band.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 22 30

   * - pin
     - direction
     - layer
     - track x (um)
     - y (um)
   * - A
     - input
     - Metal2
     - 1.44
     - 1.24 to 2.08
   * - B
     - input
     - Metal2
     - 0.96
     - 1.92 to 2.76
   * - X
     - output
     - Metal2
     - 2.88
     - 0.43 to 1.27
   * - VDD
     - inout
     - Metal1
     - top rail
     - 3.56 to 4.00
   * - VSS
     - inout
     - Metal1
     - bottom rail
     - -0.22 to 0.22

ha_1
----

ha_1 computes S = A xor B and CO = A and B. The carry is a NAND2 into an
inverter with the kit's ``_1`` drive, and the sum is the NOR2 and AOI21 of
xor2_1 with the same widths. This takes 16 transistors where a shared NAND2
could save two, because S then keeps the two-stage path of xor2_1 instead of a
third stage through the carry. Every input reaches gates only.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 12 14 14

   * - device
     - kind
     - drain
     - gate
     - source
     - width (um)
   * - MN1
     - nmos
     - nand
     - A
     - n1
     - 0.64
   * - MN2
     - nmos
     - n1
     - B
     - VSS
     - 0.64
   * - MP1
     - pmos
     - nand
     - A
     - VDD
     - 0.84
   * - MP2
     - pmos
     - nand
     - B
     - VDD
     - 0.84
   * - MN3
     - nmos
     - CO
     - nand
     - VSS
     - 0.74
   * - MP3
     - pmos
     - CO
     - nand
     - VDD
     - 1.12
   * - MN4
     - nmos
     - nor
     - A
     - VSS
     - 0.55
   * - MN5
     - nmos
     - nor
     - B
     - VSS
     - 0.55
   * - MP4
     - pmos
     - pnor
     - A
     - VDD
     - 0.84
   * - MP5
     - pmos
     - nor
     - B
     - pnor
     - 0.84
   * - MN6
     - nmos
     - naoi
     - A
     - VSS
     - 0.74
   * - MN7
     - nmos
     - S
     - B
     - naoi
     - 0.74
   * - MN8
     - nmos
     - S
     - nor
     - VSS
     - 0.74
   * - MP6
     - pmos
     - paoi
     - A
     - VDD
     - 1.12
   * - MP7
     - pmos
     - paoi
     - B
     - VDD
     - 1.12
   * - MP8
     - pmos
     - S
     - nor
     - paoi
     - 1.12

The carry stage is placed left of the sum stage, so that CO lies on track t
and S on track t + 8 (3.84 um to its right), the more significant column to
the left. A cell with two outputs is at least P + 2 = 10 sites wide. ha_1 is
12 sites (5.76 x 3.78 um, 21.7728 um²), under the 23.5872 um² of the kit
composition xor2_1 + and2_1 (13 sites) and over the stretch goal of
16.511 um². The placer's count shows that Metal1 alone cannot carry the cell,
because every column where S crosses between the NMOS and PMOS halves has A or
B passing, so the router offers the two Metal2 levels. The build uses 3 pieces
of horizontal Metal2 (1.44 um) and 7 steps of Metal2 jumpers (2.38 um). Its
extracted wiring is 6.51 fF, against 3.31 fF for the kit's sg13g2_xor2_1 and
2.16 fF for its sg13g2_and2_1 (5.48 fF for the pair), summed the same way.
On the mended generator (commit d8d9a66) the notch fill between facing edges
shortened a few Metal1 fill shapes of ha_1 and changed no device orientation.
Its wiring went from 6.512 to 6.509 fF, and the ratios of the comparison
bench stayed at 1.024 and 1.025 in delay and 1.033 and 1.036 in energy.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - pin
     - direction
     - layer
     - track x (um)
   * - CO
     - output
     - Metal2
     - 0.48 (track t = 1)
   * - S
     - output
     - Metal2
     - 4.32 (track t + 8)
   * - A
     - input
     - Metal2
     - 1.92
   * - B
     - input
     - Metal2
     - 0.96
   * - VDD
     - inout
     - Metal1
     - top rail
   * - VSS
     - inout
     - Metal1
     - bottom rail

fa_1
----

fa_1 computes S = A xor B xor CI and CO = A·B + CI·(A + B) as a mirror adder
of 28 transistors (``treslice/cells/fa.py``). The carry network gives
COb = not(A·B + CI·(A + B)), the sum network gives
Sb = not(A·B·CI + COb·(A + B + CI)), and an inverter at the ``_1`` drive
restores each output. In each network the NMOS and PMOS have the same
series-parallel shape, so one gate order serves both rows. COb sits nearest Sb
in its stack because it is the last input of the sum network to settle.

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 22

   * - stage
     - devices
     - function
     - widths NMOS / PMOS (um)
   * - carry network
     - MN1 to MN5, MP1 to MP5
     - COb = not(A·B + CI·(A + B))
     - 0.62 / 1.08
   * - sum network
     - MN6 to MN12, MP6 to MP12
     - Sb = not(A·B·CI + COb·(A + B + CI))
     - 0.62 / 1.08
   * - output inverters
     - MN13, MP13 (CO), MN14, MP14 (S)
     - CO = not COb, S = not Sb
     - 0.74 / 1.12

The plan allows a mirror adder or a transmission-gate adder. The mirror adder
was taken because every input reaches gates only, so a driver pays gate
charge alone (case R2.1 of the design review), and because both of its
networks are CMOS pairs on shared gate columns, which is what the placer
orders. A transmission-gate adder needs NMOS and PMOS gates on different
nets in one column and a drain net across the two halves at every gate.

The inverters form a stage of their own at the right end of the row. With
each inverter in the stage of its network, as first drawn, the inverter
between the two networks sat under every input wire, and no placement routed
in 28 to 44 sites. That arrangement is kept as a listed miss
(``tests/cases/mirror_adder.py``, pending row
``router:inverters_inside_stages``). The inner widths of 0.62 and 1.08 um are
the widest that leave a gate pad room on the tracks at 1.32 and 2.00 um beside
them (Cnt.e), so they keep the routing of 0.55 and 0.84 um. The versus_kit
bench on extracted candidates, all in 24 sites, gave these typical delay and
energy ratios:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - carry / sum network NMOS, PMOS (um)
     - delay
     - energy
     - leakage
   * - 0.55, 0.84 / 0.55, 0.84
     - 1.068
     - 0.839
     - 0.621
   * - 0.55, 1.08 / 0.62, 0.84
     - 1.077
     - 0.858
     - 0.654
   * - 0.62, 1.08 / 0.62, 0.84
     - 1.042
     - 0.861
     - 0.657
   * - 0.62, 1.08 / 0.62, 1.08
     - 1.008
     - 0.880
     - 0.693

Inner devices of 0.74 and 1.12 um in both networks, or a carry PMOS of
1.12 um beside a sum NMOS of 0.74 um, did not route in 26 to 34 sites.
The same netlist at 0.62 and 1.08 um routed in 25 sites with 17 pieces of
horizontal Metal2 and gave 0.997 at typ and 1.011 at slow, so the extra site
does not meet the delay limit at both corners either, and the 24-site
layout is kept.

fa_1 is 24 sites (11.52 x 3.78 um, 43.546 um² of placement area), under the
specification's limit of 28 sites (50.8032 um²) and over the stretch goal of
30.4819 um². None of the first eight placements routed in 22 or 23 sites. It
uses eight pieces of horizontal Metal2 (3.84 um) on the two levels and 23
steps of Metal2 jumpers (7.82 um). On the mended generator (commit d8d9a66)
the notch fill between facing edges shortened a few Metal1 fill shapes and
changed no device orientation. ``signoff run`` on that layout measured
13.19 fF of extracted wiring (13.20 fF before the mends), against 12.02 fF for the kit composition
summed the same way from the netlists that ``signoff extract`` writes for the
kit's cells (3.31 fF for each sg13g2_xor2_1, 2.16 fF for sg13g2_and2_1 and
3.22 fF for sg13g2_a21o_1).

Against the kit composition (two sg13g2_xor2_1, an sg13g2_and2_1 and an
sg13g2_a21o_1) the versus_kit bench in the ``signoff run`` of d8d9a66
gives a delay ratio of 1.008 at typ and 1.021 at slow, over the limit of 1.0,
an energy ratio of 0.880 and 0.876 and a leakage ratio of 0.693 and 0.616.
The worst arc is B falling with A low and CI high to S rising (353.3 ps
against the composition's 350.4 ps at typ). The carry is faster than the
composition's. In the run before the mends, the slowest arc from CI to CO
took 249.1 ps at typ and 381.7 ps at slow,
against 328.7 ps and 512.4 ps. Where the carry propagates with A high and B
low, both take about the same time (249.1 against 249.3 ps at typ).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - pin
     - direction
     - layer
     - track x (um)
   * - CO
     - output
     - Metal2
     - 7.20 (track t = 15)
   * - S
     - output
     - Metal2
     - 11.04 (track t + 8)
   * - A
     - input
     - Metal2
     - 0.96
   * - B
     - input
     - Metal2
     - 0.48
   * - CI
     - input
     - Metal2
     - 1.92
   * - VDD
     - inout
     - Metal1
     - top rail
   * - VSS
     - inout
     - Metal1
     - bottom rail

c43_1
-----

c43_1 counts the ones among I0 to I3 into X3 X2 X1, the most significant
first, so four ones give 100 (``treslice/cells/c43.py``, 48 transistors). It
is drawn as two half adders and a parallel-add stage. Each half adder keeps
its carry and sum inverted: a NAND2 gives c1b = not(I0·I1), and an OAI21 on
I0, I1 and c1b gives s1b = not((I0 + I1)·c1b), which is the inverted sum.
The second half adder gives c2b and s2b from I2 and I3 the same way. Every
gate is static CMOS, inputs reach gates only, and every node that leaves a
gate is restored.

.. list-table::
   :header-rows: 1
   :widths: 20 28 34 18

   * - stage
     - devices
     - function
     - widths NMOS / PMOS (um)
   * - half adders
     - MN1 to MN10, MP1 to MP10
     - c1b, s1b from I0, I1 and c2b, s2b from I2, I3
     - NAND2 0.64 / 0.84, OAI21 0.74 / 1.12
   * - weight 1
     - MN11 to MN15, MP11 to MP15
     - the NOR2 and AOI21 of xor2_1 on s1b and s2b: t = not(s1b + s2b) = s1·s2
       and X1 = s1 xor s2
     - 0.55 / 0.84, 0.74 / 1.12
   * - weight 2
     - MN16 to MN24, MP16 to MP24
     - tb = not t, X3 = not(c1b + c2b), its copy x3i from a NOR2 of its own
       (MN23, MN24), X2 = not(x3i + c1b·c2b·tb)
     - 0.74 / 1.12

The weight-2 stage of the plan is a full adder on the two carries c1 and c2
and on t, the carry of the weight-1 half adder. Its three inputs never hold
three ones, because c1 and c2 both high means four ones and s1 = s2 = 0, and
t is never high with a carry, because a carry clears its own half adder's sum.
So the full adder reduces to X3 = c1·c2 and X2 = (c1 + c2 + t)·not X3, which
is the AOI31 above on x3i, a copy of X3. X2 reads the copy and not the X3
pin, so X2's delay does not depend on the load that X3 drives, and no output
of the cell drives a gate inside it (``Circuit.check`` refuses a circuit
where one does). ``test_counter_weight_two``
in ``tests/test_circuit.py`` runs all 16 input vectors through the switch-level
model and finds (c1, c2, t) only in the five states 000, 100, 010, 001 and
110, and ``test_counter_counts`` checks X3 X2 X1 for each of them.

The cell is one slice of 46 sites (22.08 x 3.78 um, 83.462 um² of placement
area), under the specification's limit of 52 sites (94.3488 um², the kit
composition) and over the stretch goal of 26 sites (47.1744 um²). Its stages
are placed in this order: the first half adder, the NOR2 of X3, the NOR2 of
x3i, the AOI31 of X2, the inverter of tb, the weight-1 xor2 and the second
half adder. The half
adders and the xor2 keep orders given by the cell module, because the
orders that the placer picks did not route. Each half adder's order is one
that routed on its own in 9 sites with its carry and sum on the two tracks
next to the middle of the cell, and the xor2 has X1's drain at its left, next
to X2. There is 0.48 um of room between stages (``STAGE_GAP``). The router
uses 48 pieces of horizontal Metal2 (23.04 um) on the two levels and 28 steps
of Metal2 jumpers (9.52 um). The placement search tried 15 placements and pin
choices in 46 sites.

The arrangement was found by trial runs of the placer and router from scripts
outside the product, which were not kept. A first circuit of 54 transistors,
with the half adders of ha_1 and a NAND2 and AOI31 for X2, failed in all 136
placements and pin choices tried, in 37 to 53 sites. A second of 44
transistors, with X2 from one five-input gate on X3, c1b, c2b, s1b and s2b,
failed in all 559, in 29 to 46 sites. With the circuit above, before X2
read a copy of X3, 150 tries failed while output pins were centred on their Via1, among them cells built
of parts that were routed on their own and then joined by the router, an
approach that was not kept. In almost every failure two nets still clashed
after 50 passes, either in the first half adder (I0, I1, c1b and s1b) or at
X1 against the nets that cross the xor2 (c2b and the xor2's nor). Pins on the
tracks at 1.66 and 2.00 um reached into a horizontal Metal2 level, and once
they no longer did (see :doc:`generation`), 114 further tries of cells built
of parts still failed, and of 67 tries of the whole cell 2 routed, both in
46 sites with the orders above.

``signoff run`` on this layout (2026-12-22, the working tree of the change
that gave X2 a copy of X3) passed drc, lvs, lef, original, pex and
abutment, and measured 25.00 fF of extracted wiring. The versus_kit bench
gives a delay ratio of 0.701 at typ and 0.704 at slow, an energy ratio of
0.840 and 0.844 and a leakage ratio of 0.781 and 0.734 against the kit
composition, so c43_1 meets the delay and energy limits and the stretch goal
of 0.8 for delay (see :doc:`comparison`).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - pin
     - direction
     - layer
     - track x (um)
   * - X3
     - output
     - Metal2
     - 5.76 (track t = 12)
   * - X2
     - output
     - Metal2
     - 9.60 (track t + 8)
   * - X1
     - output
     - Metal2
     - 13.44 (track t + 16)
   * - I0, I1
     - input
     - Metal2
     - 0.96, 1.44
   * - I2, I3
     - input
     - Metal2
     - 20.16, 20.64
   * - VDD
     - inout
     - Metal1
     - top rail
   * - VSS
     - inout
     - Metal1
     - bottom rail

c53_1
-----

c53_1 counts the ones among I0 to I4 into X3 X2 X1, the most significant
first, so five ones give 101 as in Table II of *A 1.2-ns 16 x 16-Bit Binary
Multiplier Using High Speed Compressors*, section III
(``treslice/cells/c53.py``, 64 transistors). It is drawn as a half adder on
I0 and I1, a full adder on I2, I3 and I4, and a parallel-add stage. The half
adder is c43_1's NAND2 and OAI21 (c1b, s1b). The full adder is fa_1's mirror
adder without its output inverters, so it gives c2b and s2b inverted. Every
gate is static CMOS, inputs reach gates only, and every node that leaves a
gate is restored.

.. list-table::
   :header-rows: 1
   :widths: 20 28 34 18

   * - stage
     - devices
     - function
     - widths NMOS / PMOS (um)
   * - half adder
     - MN1 to MN5, MP1 to MP5
     - c1b = not(I0·I1), s1b = not((I0 + I1)·c1b)
     - NAND2 0.64 / 0.84, OAI21 0.74 / 1.12
   * - full adder
     - MN6 to MN17, MP6 to MP17
     - c2b = not maj(I2, I3, I4), s2b = not(I2 xor I3 xor I4)
     - 0.62 / 1.08
   * - weight 1
     - MN18 to MN22, MP18 to MP22
     - the NOR2 and AOI21 of xor2_1 on s2b and s1b: t = s1·s2 and
       X1 = s1 xor s2
     - 0.55 / 0.84, 0.74 / 1.12
   * - weight 2
     - MN23 to MN32, MP23 to MP32
     - c1 = not c1b, ub = not(c1 + t), X3 = not(ub + c2b), its copy x3i
       from a NOR2 of its own (MN31, MN32), X2 = not(x3i + ub·c2b)
     - 0.74 / 1.12

The weight-2 stage of the plan is a full adder on the carries c1 and c2 and
on t, the carry of the weight-1 half adder. t needs s1 high, and a carry
clears its own half adder's sum, so c1 and t are never high together. Their
sum u = c1 + t then carries no overflow, and the full adder reduces to a half
adder on u and c2: X3 = u·c2 and X2 = u xor c2 = (u + c2)·not X3, which are the
NOR2 and AOI21 above on ub = not u. As in c43_1, X2 reads the copy x3i and not
the X3 pin, so its delay does not depend on X3's load. ``test_c53_weight_two`` in
``tests/test_circuit.py`` runs all 32 input vectors through the switch-level
model, finds (c1, c2, t) only in the six states 000, 100, 010, 001, 110 and
011, and checks ub in each. ``test_c53_counts`` checks X3 X2 X1 for every
vector.

The cell is one slice of 57 sites (27.36 x 3.78 um, 103.421 um² of placement
area), under the specification's limit of 67 sites (121.5648 um², the kit
composition) and over the stretch goal of 33.5 sites (60.7824 um²). It is
narrower than 32 um, so it carries no tie column. The stages are placed in
this order: the full adder's carry and sum networks in fa_1's order, the
gates of X3 and X2 in one stage, the NOR2 of x3i, the NOR2 of ub, the
weight-1 xor2, the inverter of c1 and the half adder. With the full adder at
the left, its carry and sum leave towards the middle as they leave towards
fa_1's inverters. The router uses 47 pieces of horizontal Metal2 (22.56 um)
on the two levels and 52 steps of Metal2 jumpers (17.68 um). The placement
search (``python -m treslice.build --search c53_1``) tried 48 placements and
pin choices, none of the 24 in 56 sites routed, and it took under five
minutes on one core.

The NOR2 of x3i drives two gates only and takes the half adder's NAND2
widths (0.64 and 0.84 um), which also load ub and c2b less.

``signoff run`` on this layout (2026-12-22, the same working tree as
c43_1's) passed every c53_1 item of drc, lvs, lef, original, pex and
abutment, measured 31.37 fF of extracted wiring, and caught the c53_pins
fault in lvs. The versus_kit bench gives a delay ratio of 0.970 at typ and
0.986 at slow, an energy ratio of 0.841 and 0.854 and a leakage ratio of
0.721 and 0.696 against the kit composition, so c53_1 meets the delay and
energy limits and misses the stretch goal of 0.8 for delay (see
:doc:`comparison`). Its worst arc at typ is I3 falling with I1 high, to X2
falling (574.1 ps against the composition's 591.8 ps).

A circuit of 66 transistors was also drawn and is not adopted. It forms u
from one OAI21, u = not(c1b·(s1b + s2b)), with ub from an inverter, and X2 as
an AOI22 on both senses of u and c2, X2 = not(ub·c2b + u·c2), so that X3 and
X2 are each one gate after u or ub. It routed in 62 sites (112.493 um²,
commit ef78741), passed drc, lvs, lef, original, pex, abutment and the
c53_pins fault, and versus_kit gave delay ratios of 0.950 at typ and 0.954
at slow, energy ratios of 0.873 and 0.891 and leakage ratios of 0.752 and
0.720 (signoff's ``spec`` check in a clone of that commit). Its worst arc was
I3 falling with I1 high and I0, I2 and I4 low, to X2 falling (562.2 ps). But
characterisation refused it: with at most six side states an input, the
merge stopped at I1 at typ and at I0 at slow. Timed with the cap raised to
16 for a study alone (``benches/char_standins.py``'s corner run, on the
extracted netlist), it kept 6, 7, 7, 5 and 5 states at typ and 7, 6, 6, 4
and 4 at slow, and took 0.84 s a run. The cap is the plan's bound on runs
(design review R4). Its trial runs found no route in 58, 60 or 61 sites, and with the OAI21 of u left of the xor2 none in 58 to 66.

A first circuit took X3 = not(c2b + c1b·tb) as an AOI21 and X2 as c43_1's
AOI31 on X3, c1b, c2b and tb. Both weight-2 gates then read c1b, c2b and tb,
five nets passed between them, and none of 216 placements and pin choices
routed in 60 to 68 sites, nor 16 further tries of other stage orders in 60
and 64 sites. The trial runs and the delay breakdown came from scripts
outside the project, which were not kept.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - pin
     - direction
     - layer
     - track x (um)
   * - X3
     - output
     - Metal2
     - 9.60 (track t = 20)
   * - X2
     - output
     - Metal2
     - 13.44 (track t + 8)
   * - X1
     - output
     - Metal2
     - 17.28 (track t + 16)
   * - I3, I2, I4
     - input
     - Metal2
     - 0.48, 0.96, 1.92
   * - I0, I1
     - input
     - Metal2
     - 24.00, 25.44
   * - VDD
     - inout
     - Metal1
     - top rail
   * - VSS
     - inout
     - Metal1
     - bottom rail

tap and fill_1
--------------

.. list-table::
   :header-rows: 1
   :widths: 12 10 48 30

   * - cell
     - sites
     - contents
     - LEF class
   * - tap
     - 1
     - rails, NWell and pSD, an NWell tie under VDD and a substrate tie under VSS
     - ``CORE WELLTAP``
   * - fill_1
     - 1
     - rails, NWell and pSD
     - ``CORE SPACER``

Neither cell contains a device, and each has only the pins VDD and VSS.

Views
-----

``python -m treslice.build`` writes the GDS, CDL, LEF and Verilog of every
drawn cell under ``build/``, together with the site LEF. The CDL is written
from the cell's circuit and not from the layout, so LVS compares two
independent descriptions. The CDL, LEF and Verilog are committed in ``cdl/``,
``lef/`` and ``verilog/``, and signoff checks that they equal the views built
from source. The GDS is not committed.

The cells are built in a pool of worker processes, one for each core that the
process may run on and never more than the cells, or at most ``--jobs N``.
Every worker writes the views of its own cells, and the report lines and
messages are printed in the order of the cells, so neither depends on the
count of workers. A cell that fails prints its message and fails the run,
and the other cells are still built.
