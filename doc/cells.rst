Cells
=====

The drawn cells are one logic cell, xor2_1, and the two cells that complete a
row, tap and fill_1. All three use the slice frame.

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
differently. At typ, 0.55 / 0.74 gave 1.035 and 1.025, 0.55 / 0.84 gave 1.020
and 1.030, 0.55 / 1.00 gave 1.029 and 1.040, and 0.74 / 1.00 gave 1.001 and
1.062 (delay and energy). The cell uses 0.55 / 0.84 um, which has the lowest
product of the two ratios after extraction. Its extracted ratios are 1.020 and
1.030 at typ and 1.022 and 1.031 at slow, so xor2_1 does not yet meet the
specification's delay and energy rows. Its schematic ratios lie below 1.0, so
the loss comes from the layout's parasitics (4.29 fF of extracted wiring in
all). Both rows stand in ``signoff/pending`` with these figures until the
comparison bench is built.

The cell is 8 sites wide (3.84 x 3.78 um, 14.5152 um²), the size of the kit's
sg13g2_xor2_1.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - specification row
     - limit
     - result
   * - ``xor2_1_area``
     - the area of the kit's sg13g2_xor2_1
     - placement area at the limit, held there by ``tests/test_area.py``
   * - ``xor2_1_area_goal``
     - 11.6122 um², 80 % of that area
     - not met

The area figure of signoff takes the bounding box of every drawn layer, NWell
included, and gives 18.9648 um² for xor2_1 and for the kit's sg13g2_xor2_1
alike. The ``xor2_1_area`` row therefore stays on the pending list with that
reason.

xor2_1 fixes no pin track, so the router places each pin on an inner track.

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
     - 0.48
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
