Slice frame
===========

Every treslice cell is drawn on one frame, so that slices abut each other, the
kit's cells and the flipped row above in both directions. The frame is the
kit's site with Metal1 rails centred on its top and bottom edges, the NWell
over its upper part, an NMOS band above VSS and a PMOS band below VDD. The
constants are read from ``treslice/template.py``, which holds them in integer
nanometres on the 5 nm grid. They are given here in um.

Constants
---------

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - constant
     - value (um)
     - reason
   * - ``SITE_NAME``
     - ``CoreSite``
     - the kit's site name and size, so one row type serves both libraries
   * - ``SITE_WIDTH``
     - 0.48
     - the kit's site width
   * - ``TRACK_PITCH_Y``
     - 0.42
     - the kit's Metal1 track pitch
   * - ``ROW_TRACKS``
     - 9 tracks
     - the kit's row height in Metal1 tracks
   * - ``ROW_HEIGHT``
     - 3.78
     - the kit's ``CoreSite`` height
   * - ``RAIL_WIDTH``
     - 0.44
     - the kit's rail width
   * - ``VSS_Y``
     - 0
     - VSS rail centred on the bottom edge
   * - ``VDD_Y``
     - ``ROW_HEIGHT``
     - VDD rail centred on the top edge
   * - ``NWELL_BOTTOM``
     - 1.75
     - the kit's well edge, NW.d above the NMOS band and NW.c below the PMOS band
   * - ``NWELL_TOP``
     - 4.17
     - the kit's well edge, NW.e beyond the VDD tie
   * - ``NWELL_OVERHANG``
     - 0.24
     - NW.e beyond the side edge, so wells merge with every neighbour
   * - ``PSD_BOTTOM``
     - 1.76
     - pSD.i below the PMOS band, pSD.j above the NMOS band
   * - ``PSD_TOP``
     - 3.60
     - pSD.i above the PMOS band, pSD.d1 below the kit's n+ tie under VDD
   * - ``PSD_OVERHANG``
     - 0.07
     - pSD of neighbours overlaps and merges
   * - ``NMOS_BOTTOM``
     - 0.48
     - pSD.j from the pSD under VSS
   * - ``NMOS_TOP``
     - 1.44
     - NW.d
   * - ``PMOS_BOTTOM``
     - 2.06
     - NW.c and pSD.i
   * - ``PMOS_TOP``
     - 3.30
     - pSD.i
   * - ``POLY_LOW``
     - 0.30
     - Gat.c below the NMOS band, Gat.d from the VSS tie of this row or the flipped row
   * - ``POLY_HIGH``
     - 3.48
     - Gat.c above the PMOS band, Gat.d from the VDD tie
   * - ``TIE_HALF_HEIGHT``
     - 0.15
     - Cnt.c around the tie Cont
   * - ``PSD_TIE_COVER``
     - 0.18
     - pSD.c1 beyond the VSS tie
   * - ``TIE_CONT_OFFSET``
     - 0.16
     - the kit's tie contact grid
   * - ``TIE_CONT_PITCH``
     - 0.48
     - one tie Cont in each site, as in the kit
   * - ``M2_PITCH``
     - ``SITE_WIDTH``
     - the kit's Metal2 pitch at offset 0
   * - ``PIN_WIDTH``
     - 0.20
     - M2.a
   * - ``PIN_MIN_HEIGHT``
     - 0.84
     - M2.d
   * - ``METAL2_BAND_LOW``
     - 0.43
     - M2.b above a 0.44 um Metal2 pad centred on the VSS rail, which the block's power grid drops under every TopMetal1 stripe (design review, P1)
   * - ``METAL2_BAND_HIGH``
     - 3.35
     - M2.b below the same pad on the VDD rail
   * - ``SLICE_PITCH_TRACKS``
     - 8 tracks (3.84)
     - default slice pitch P between bit columns
   * - ``TIE_DISTANCE``
     - 18
     - LU.a and LU.b, less a margin
   * - ``TAPLESS_WIDTH``
     - 32
     - half of it lies within ``TIE_DISTANCE``
   * - ``EDGE_ACTIV``
     - 0.105
     - half of Act.b, rounded up to the grid
   * - ``EDGE_POLY``
     - 0.09
     - half of Gat.b
   * - ``EDGE_METAL1``
     - 0.09
     - half of M1.b
   * - ``NMOS_WIDTH_MAX``
     - 0.96
     - the whole NMOS region
   * - ``PMOS_WIDTH_MAX``
     - 1.24
     - the whole PMOS region
   * - ``M1_PITCH``
     - 0.34
     - M1.a plus M1.b, equal to Cnt.a plus Cnt.b
   * - ``PAD_Y``
     - 1.66
     - Cnt.e above a ``NMOS_WIDTH_MAX`` device, the one track where every gate can take a pad
   * - ``TRACKS_BELOW_PAD``
     - 3
     - the lowest slice track at 0.64 um, Cnt.c inside the NMOS band
   * - ``TRACKS_ABOVE_PAD``
     - 4
     - the highest slice track at 3.02 um, Cnt.c inside the PMOS band
   * - ``M2_LEVELS``
     - 0.98, 2.68
     - the two horizontal Metal2 levels, on the second slice track from each rail

The edge keep-outs hold half of each space rule on either side of a cell
edge, so any two cells abut without a space fault.

Each constant bound by a rule is checked by ``template.check()``, which
returns the margin of every such rule computed from the constants and the
rule table. A negative margin is a broken rule. Most margins are zero,
because the frame is packed to the rules. The tests in
``tests/test_template.py`` take each entry of the check, move one constant
until the entry lies one grid step past its limit, and expect a negative
margin.

Metal1
------

The block routes from Metal2 up, so Metal1 inside a slice keeps to a grid of
its own. Its eight horizontal tracks lie ``M1_PITCH`` apart from 0.64 um to
3.02 um, through ``PAD_Y``. Wires on neighbouring tracks are exactly M1.b
apart, so a Metal1 space one grid step below the rule moves every track and
changes the GDS. The lowest and highest tracks keep M1.e from the rails.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - track
     - y (um)
     - use
   * - 1, 2
     - 0.64, 0.98
     - contact sites of NMOS sources and drains, wires over the NMOS band
   * - 3
     - 1.32
     - wires, and gate pads of NMOS devices up to 0.62 um wide
   * - 4
     - 1.66
     - gate pads, which Cnt.e allows here for every device width
   * - 5
     - 2.00
     - wires, and gate pads of PMOS devices up to 1.08 um wide
   * - 6 to 8
     - 2.34 to 3.02
     - contact sites of PMOS sources and drains, wires over the PMOS band

A wire may also run vertically at any gate, moved-pad, contact or Metal2 track
position, where the router's clash test allows it. Every Metal1 shape the
router may draw is checked against the rule table before it is offered.

Contact sites
-------------

A source or drain is a column of contact sites, one on each slice track where
a Cont keeps Cnt.c inside the device's diffusion. A 0.74 um NMOS has sites at
0.64 and 0.98 um, a 0.55 um NMOS at 0.64 um only, a 1.12 um PMOS at 2.34, 2.68
and 3.02 um and a 0.84 um PMOS at 2.68 and 3.02 um. The router lands on any
site of a terminal. Each Cont carries Metal1 with its M1.c1 endcaps to the
sides (0.26 x 0.16 um). A source on a rail runs a Metal1 strap from the rail
to the site nearest it.

After routing, every further site of a terminal gets a Cont where its Metal1
and the join along the column keep clear of every other net, outwards from the
sites in use and never past a site left empty. Where a net's Metal1 still
lies over its own diffusion with room for a Cont, one is added there, so that
the contact rule of :doc:`generation` holds.

Gate pads
---------

A gate pad is a GatPoly square of Cnt.a plus twice Cnt.d with its Cont on a
slice track, offered wherever Gat.d and Cnt.e hold against every Activ. At
the ``_1`` widths only ``PAD_Y`` qualifies. A pad may also sit ``PAD_SHIFT``
(0.085 um) to either side of its gate line, as the kit's cells bend their gate
poly, so that a drain can cross between two gates at the contacted pitch. A
moved pad keeps its Metal1 endcaps above and below, which leaves M1.b to a wire
in the contact column beside it.

Metal2 inside a slice
---------------------

Metal2 runs vertically on the inner tracks of the cell, as in the block. A
Via1 joins it to Metal1 on any slice track, and a vertical jumper on one track
may carry a net across the gate-pad row. Horizontal Metal2 is offered on the
two ``M2_LEVELS`` only where the placer's count shows that Metal1 cannot carry
the cell (see :doc:`generation`), and the build report of every cell gives the pieces
and length of its horizontal Metal2 and of its jumpers. Every Metal2 shape of
a slice other than its pins is written to the LEF as obstruction.

Metal2 band
-----------

The block's power grid drops a via stack onto each rail under every TopMetal1
stripe, and the stack's Metal2 pad covers the rail's 0.44 um width. A cell can
lie under a stripe anywhere in its row, so every Metal2 shape of a cell, pins
included, lies between ``METAL2_BAND_LOW`` (0.43 um) and ``METAL2_BAND_HIGH``
(3.35 um), which keeps M2.b from such a pad on either rail. A Via1 on the
lowest slice track keeps M2.c1 inside the band with 0.065 um to spare, and one
on the highest track with 0.185 um. Both horizontal Metal2 levels and every
Metal2 node of the router lie inside the band.

The generator keeps to the band in three places. A pin on the lowest or
highest slice track is moved into the band (see Pins). A jumper that M2.d
lengthens past an edge of the band is moved back inside it. Before a cell is
written, the drawer checks every Metal2 shape of every net, and a shape
outside the band fails the placement with a message that names the cell, the
net and the shape in um.

``python -m treslice.band`` reads built GDS files and lists every shape on any
Metal2 datatype that leaves the band (the kit's layer map gives 10/0 for
drawing, 10/2 for pins and 10/22 for fill, and every datatype of layer 10 in
the file is read), in the cell's own um. It exits with 1 where it finds such a
shape and with 2 where a file is missing or cannot be read. A cell without
any Metal2 fails, because a logic cell without Metal2 has lost its pins. tap
and fill_1 draw no Metal2, so the check names them as having none and passes
them. ``tests/test_band.py`` runs the check on every built cell and on small
GDS files with a shape 5 nm outside each edge of the band and one exactly on
it.

Pins
----

A signal pin is a Metal2 rectangle ``PIN_WIDTH`` wide and ``PIN_MIN_HEIGHT``
tall, centred on an inner track and on the Via1 that joins it to the net. A
centred pin on the lowest or highest slice track would leave the Metal2 band,
so there the rectangle starts at ``METAL2_BAND_LOW`` or ends at
``METAL2_BAND_HIGH`` and still covers its Via1 with M2.c1 (xor2_1's X pin,
on a Via1 at 0.64 um, runs from 0.43 to 1.27 um). No signal pin lies on a cell
edge. A cell with two outputs is at least P + 2 sites
wide and one with three outputs 2P + 2, and its outputs lie on tracks t, t + P
and t + 2P, the most significant to the left. Every pin needs an inner track of
its own. VDD and VSS are the Metal1 rails, marked as abutment shapes in the
LEF.

pSD under VSS
-------------

Every cell, fill_1 included, carries pSD within ``PSD_TIE_COVER`` of the VSS
rail across its width and ``PSD_OVERHANG`` beyond each side edge, as every kit
cell does. A row therefore holds one pSD strip under VSS. The strip is needed
because signoff's abutment check showed that a lone kit fill_1 between two
treslice cells broke pSD.k and pSD.b.

Ties and tap
------------

Ties are drawn only in the tap and in the tie columns of wide slices. They are
Activ within ``TIE_HALF_HEIGHT`` of each rail across the cell, which gives an
n+ NWell tie under VDD and a p+ substrate tie in the pSD under VSS. Each site
holds one Cont on each rail from x = 0.16 + 0.48 k um, which is the kit's
contact grid. The ties of the flipped row overlap these exactly, and
contacts that overlap off this grid merge into a bar that breaks CntB.a1.

The ``tap`` cell is one site of ties. The pSD of its VSS tie is stretched to
0.70 um in x, so that a tap between cells without pSD under VSS still meets
pSD.k on its own.

Tie distance
------------

Every PMOS and NMOS must lie within ``TIE_DISTANCE`` of a tie of its kind, row
ends included, against 20 um in LU.a and LU.b. The rule is stated on devices
rather than on tap pitch because OpenROAD's tapcell places a checkerboard and
leaves row starts untied. A slice up to ``TAPLESS_WIDTH`` wide holds no ties,
since between two taps its centre is within half that width of a tie. A wider
slice carries tie columns of the tap's geometry inside it, and no drawn slice
is that wide yet.
