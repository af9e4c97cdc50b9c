Cells
=====

The drawn cells are two logic cells, xor2_1 and ha_1, and the two cells that
complete a row, tap and fill_1. All four use the slice frame, and the logic
cells are placed and routed as :doc:`generation` describes. The full adder
fa_1 is designed but does not route yet (see fa_1 below).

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
kit's sg13g2_xor2_1). The table gives its figures after the change, from the
netlists that ``signoff extract`` wrote for this layout and for the kit's
cells, and ``benches/xor2_sizing.py --extracted build/extracted`` at each
corner. Wiring is the sum of the extracted capacitors.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - first router
     - slice grid
     - kit sg13g2_xor2_1
   * - wiring capacitance (fF)
     - 4.29
     - 3.72
     - 3.31
   * - delay ratio, typ / slow
     - 1.020 / 1.022
     - 1.020 / 1.022
     - 1
   * - energy ratio, typ / slow
     - 1.030 / 1.031
     - 1.019 / 1.020
     - 1

The kit's cell measured 202.9 ps and 14.40 fJ per vector at typ and 306.9 ps
and 11.56 fJ at slow, and xor2_1 207.0 ps and 14.67 fJ, and 313.8 ps and
11.80 fJ. Both ratios are still over the specification's limit of 1.0, and
both rows stand in ``signoff/pending`` with these figures until the comparison
bench is built.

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
within one track of its net's devices.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - pin
     - direction
     - layer
     - track x (um)
   * - A
     - input
     - Metal2
     - 1.44
   * - B
     - input
     - Metal2
     - 0.96
   * - X
     - output
     - Metal2
     - 2.88
   * - VDD
     - inout
     - Metal1
     - top rail
   * - VSS
     - inout
     - Metal1
     - bottom rail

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

fa_1 is designed as a mirror adder of 28 transistors (``treslice/cells/fa.py``).
The carry stage forms COb = not(A·B + CI·(A + B)) and the sum stage
Sb = not(A·B·CI + COb·(A + B + CI)), each with the same series-parallel shape
in its NMOS and PMOS networks, and two inverters with the kit's ``_1`` drive
give CO and S. It was chosen over a transmission-gate adder because every
input reaches gates only, so a driver pays only gate charge (case R2.1 of the
design review), and because both outputs are restored CMOS stages. The stage
devices are 0.55 um NMOS and 0.84 um PMOS, narrow enough that their gate pads
may sit on three slice tracks.

fa_1 does not route yet. In 28 sites, the specification's limit of
50.8032 um², every placement tried ends with two nets still clashing after the
router's pass limit, and 32 and 36 sites did not route either. A, B and CI each
drive four gates in both stages and pass every column where COb, Sb and CO
join their NMOS and PMOS drains. With the three inputs left out the other
eight nets route, and with A and B or A and CI added they still route, but
not with B and CI or all three, so the grid lacks about one net of capacity
where the inputs cross the carry and sum nodes. The cell is therefore not in the library's build, the
pending row ``router:capacity`` keeps the evidence, and
``tests/test_router.py`` keeps the 28-site case as a listed miss.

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
from source. The GDS is not committed. The Verilog models give the function
only and carry no delays yet.
