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
     - 1.00
   * - MP2
     - pmos
     - nor
     - B
     - pnor
     - 1.00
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
bulk on VDD. The models
are ``sg13_lv_nmos`` and ``sg13_lv_pmos``. The AOI21 has the kit's ``_1``
output drive. Each NMOS shares a gate column with the PMOS of the same input,
which gives five columns.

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
