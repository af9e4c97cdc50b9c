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
   * - ``M1_TRACKS``
     - six tracks
     - the block's usable Metal1 tracks at ``TRACK_PITCH_Y``
   * - ``M1_TRACK_LOW``
     - 0.84
     - M1.b and M1.e from the VSS rail
   * - ``M1_TRACK_HIGH``
     - 2.94
     - M1.b and M1.e from the VDD rail
   * - ``M2_PITCH``
     - ``SITE_WIDTH``
     - the kit's Metal2 pitch at offset 0
   * - ``PIN_WIDTH``
     - 0.20
     - M2.a
   * - ``PIN_MIN_HEIGHT``
     - 0.84
     - M2.d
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
     - the whole NMOS region; its strip places the channel
   * - ``PMOS_WIDTH_MAX``
     - 1.24
     - the whole PMOS region
   * - ``WIRE_HEIGHT``
     - 0.16
     - M1.a
   * - ``PAD_HEIGHT``
     - 0.21
     - V1.a with V1.c on both sides
   * - ``STRIP_HALF_WIDTH``
     - 0.145
     - half of V1.a plus V1.c1
   * - ``M2_LOW``
     - 0.63
     - centre of the lowest NMOS Cont row (Cnt.c above ``NMOS_BOTTOM``)
   * - ``M2_HIGH``
     - 3.15
     - centre of the highest PMOS Cont row (Cnt.c below ``PMOS_TOP``)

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

The block's Metal1 tracks run horizontally at ``TRACK_PITCH_Y`` from offset 0.
The rail-side tracks at 0.42 um and 3.36 um lie 0.12 um from the rails, which
breaks M1.b and M1.e beside a wide rail, so the block has six usable tracks
from ``M1_TRACK_LOW`` to ``M1_TRACK_HIGH``. These six tracks belong to the
block. A slice draws its own Metal1 on three channel levels that lie off that
grid and inside the same band.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 54

   * - level
     - y (um)
     - height (um)
     - carries
   * - lowest
     - 1.31
     - ``WIRE_HEIGHT``
     - risers from NMOS strips, wires
   * - middle
     - 1.675
     - ``PAD_HEIGHT``
     - gate contacts, Via1 to Metal2, wires
   * - highest
     - 2.04
     - ``WIRE_HEIGHT``
     - risers from PMOS strips, wires

The lowest level lies M1.b above the top of the NMOS strip of a
``NMOS_WIDTH_MAX`` device, and the middle and highest levels each lie M1.b
above the one below. The highest level ends 0.27 um below the strip of a
``PMOS_WIDTH_MAX`` device, more than M1.b. A slice therefore has Metal1 gaps of
exactly M1.b on the NMOS side and between its levels, and a Metal1 space one
grid step below the rule changes its GDS. Gate contacts sit on the middle level
only; Via1 sits there and on the contact strips (see Metal2 inside a slice). Vertical Metal1 jogs of ``WIRE_HEIGHT``
width join the levels at any gate, contact or track position.

Contact strips
--------------

Each source and drain carries a column of Cont at the pitch of Cnt.a plus
Cnt.b, packed towards the rail. NMOS rows start Cnt.c above ``NMOS_BOTTOM``,
PMOS rows end Cnt.c below ``PMOS_TOP``, and a device holds as many rows as its
width allows. The Metal1 strip over the Cont is 0.29 um wide, so a Via1 can
land on it, and its sides meet M1.c1, so its ends stop at the Cont. A strip
that would break M1.d grows away from its rail until it meets the rule. NMOS
strips on VSS and PMOS strips on VDD run into the rail. A riser of
``WIRE_HEIGHT`` width joins a strip to the nearest channel level.

Metal2 inside a slice
---------------------

The block's Metal2 tracks are vertical at ``M2_PITCH`` from offset 0, and the
inner tracks of a cell of n sites lie at x = 0.48 k um for k from 1 to n − 1.
Inside a slice, Metal2 runs vertically only on the inner tracks, and these
join three horizontal levels:

* ``M2_LOW`` over the lowest NMOS Cont row, reached by a Via1 stacked on the
  Cont of an NMOS strip.
* A middle level at the height of the middle channel level, reached by a Via1
  from that level at any gate, contact or track position.
* ``M2_HIGH`` over the highest PMOS Cont row, reached by a Via1 stacked on the
  Cont of a PMOS strip.

The bars on these levels can cross every inner track of a slice, which leaves
no vertical Metal2 through it for the block's router (row M3 of the design
review).

Every Metal2 shape of a slice other than its pins is written to the LEF as
obstruction.

Pins
----

A signal pin is a Metal2 rectangle ``PIN_WIDTH`` wide and ``PIN_MIN_HEIGHT``
tall, centred on an inner track and on the middle channel level. No signal pin
lies on a cell edge. VDD and VSS are the Metal1 rails, marked as abutment
shapes in the LEF.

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
