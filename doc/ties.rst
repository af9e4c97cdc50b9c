Tie distance
============

Every PMOS and NMOS of a placed block must lie within 18 um
(``TIE_DISTANCE``) of a tie of its own kind, row ends included, against
20 um in LU.a and LU.b. Slices up to 32 um wide carry no ties, so the rule is
met by the ``tap`` cells that the block's flow places and by the kit's cells,
which carry their own ties under both rails. :doc:`template` gives the
reasons for these numbers. ``treslice/ties.py`` measures the rule on any GDS,
and is meant for the block's final GDS.

Devices and ties
----------------

The check reads the top cell with every cell below it, flattened, in the
kit's layers Activ, GatPoly, pSD, nSD:block, NWell, PWell:block, SalBlock and
Cont. It derives the diffusion types as the kit's main deck does. p+ Activ
is Activ under pSD, n+ Activ is Activ under neither pSD nor nSD:block, and the
substrate is everything outside NWell and PWell:block.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - shape
     - NMOS side
     - PMOS side
   * - device
     - n+ Activ under GatPoly in the substrate
     - p+ Activ under GatPoly in NWell
   * - device diffusion
     - the device with every n+ source and drain that shares an edge with it
     - the device with every p+ source and drain that shares an edge with it
   * - tie
     - p+ Activ in the substrate that covers a Cont
     - n+ Activ in NWell, outside SalBlock, that covers a Cont
   * - tie that counts
     - any substrate tie
     - a tie in the same merged NWell polygon as the device

A source or drain ends at the next gate or at the end of its Activ, so a
shared diffusion belongs to both devices beside it. Thick-oxide devices count
like any other.

The distance of a device is the straight-line distance from the point of its
diffusion farthest from any tie to the nearest point of tie diffusion. A
device therefore passes only if every part of it lies within the limit. A
device with no tie of its kind, or none in its NWell, has an infinite distance
and fails. A layout without PMOS or without NMOS fails too, because it has been
misread, for example where a lost pSD turns every PMOS into n+ Activ.

The search for the farthest point is exact on Manhattan shapes to within
0.05 database units, and distances are given in whole database units (1 nm in
the kit's GDS and in the block's). Where one tie piece serves a device, the
farthest point is a corner of its diffusion, because the distance to one
convex piece is convex. Where several pieces compete, as between two taps, the
farthest point can lie inside the diffusion, and a branch and bound search
over boxes finds it. Tie pieces within 25 um of a group of nearby devices are
tried first, and every piece is tried where a device of the group has none
that near. A slanted tie is measured exactly, and a slanted device is
measured over the bounding boxes of its trapezoids, which can only raise its
distance. The search fails with a message past 1,000,000 boxes or 60 levels.

Comparison with the kit's rules
-------------------------------

On every MOS device the check is stricter than the kit's deck, except where a
straight line to the tie leaves a notched NWell. It does not measure Activ
without a gate, such as diodes and the n+ strip of the kit's fill cells,
which LU.b does measure, because every such kit cell carries its own ties. Nor
does it measure p+ Activ in PWell:block, which the block does not use.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - item
     - kit's deck
     - this check
   * - LU.b device
     - every polygon of n+ Activ in the substrate, gates or not, which fails
       only where no part of it lies within 20 um of a tie
     - each NMOS with its own source and drain, which fails where any part
       lies beyond the limit
   * - LU.a device
     - any part of p+ Activ in NWell or PWell:block, outside diode, varicap
       and ESD markers
     - each PMOS in NWell with its own source and drain, measured as for
       LU.b
   * - tie
     - p+ Activ in the substrate (LU.b) or n+ Activ in NWell outside
       SalBlock (LU.a), with or without a Cont
     - the same diffusion, and only where it covers a Cont
   * - growth
     - ties grown in octagon steps of 0.5 um (LU.b) or in steps of 0.1 um
       kept inside NWell (LU.a)
     - a straight line, which is never shorter than the reach of those steps
       where the line stays inside the NWell
   * - NWell shape
     - the growth follows the NWell around notches
     - the straight line to a tie in the same NWell polygon, which is shorter
       than the deck's path where the line leaves a notched well

In a placed row the cells' NWell merges into a band along the row. Some kit
cells (the flip-flops, latches, sg13g2_mux4_1) notch the band's lower edge by
up to 0.465 um, and a PMOS stays NW.c (0.31 um) inside it, so a detour around
such a notch is far shorter than the 2 um between the limit and LU.a. The
check does not read the isolated PWell of nBuLay, which the block does not
use.

Command
-------

``python -m treslice.ties GDS [--top CELL] [--limit UM]`` measures the top
cell of the GDS. ``--top`` must name the cell where the file holds several top
cells, and ``--limit`` defaults to 18 um. For the block the command is
``python -m treslice.ties build/block/results/ihp-sg13g2/mult8/base/6_final.gds
--top mult8``.

The command prints the top cell and the limit, then one line for each kind
with its count of devices and the worst device. That line gives the
device's distance, the centre of its gate, the cell of the top cell's instance
that holds it, the farthest point and the nearest tie point. A line follows
for every device over the limit, and the last line reads ``pass`` or
``fail``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - exit
     - meaning
   * - 0
     - every device lies within the limit of a tie of its kind
   * - 1
     - a device lies beyond the limit or has no tie of its kind, or the GDS
       is missing or unreadable, holds no such top cell, holds several top
       cells and none is named, or lacks PMOS or NMOS, or the limit is not a
       positive distance

``treslice.ties.measure()`` returns the same result to Python, with the worst
device of each kind and every device over the limit.

Figures
-------

These figures are from ``python -m treslice.ties`` on 20 December 2026. The
kit's cells were measured in the kit's library GDS with ``--top``. The row
holds a ``tap`` and four abutted xor2_1 from ``python -m treslice.build --out
DIR xor2_1 tap``, placed as in ``tests/test_ties.py``.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 40

   * - layout
     - NMOS (um)
     - PMOS (um)
     - by hand
   * - sg13g2_and2_1
     - 1.290
     - 1.570
     - NMOS Activ to y = 1.44 um over the tie to 0.15 um, PMOS Activ from
       2.06 um under the tie from 3.63 um
   * - sg13g2_tielo
     - 1.210
     - 1.375
     - NMOS Activ to 1.36 um, PMOS Activ from 2.255 um, ties as above
   * - ``tap`` and four xor2_1
     - 15.278
     - 15.309
     - the last xor2_1's diffusion ends 15.24 um right of the tap's ties,
       1.07 um above the substrate tie and 1.45 um below the NWell tie

A layout written for this timing and not kept, 80 rows 300 um wide of kit
cells, xor2_1 and taps with 28,155 devices of each kind, took 17 to 26 s in
three runs on one core of a machine shared with other jobs. A quarter of it
(40 rows, 150 um, 7,064 devices of each kind) took 6 to 7 s.

Tests
-----

``tests/test_ties.py`` writes its own small GDS files and covers the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - case
     - expected
   * - NMOS 18.000 um from a substrate tie along x, and 5 nm farther
     - pass, then fail
   * - NMOS 14.4 um along x and 10.8 um along y from a tie, and 5 nm farther
     - 18.000 um and pass, then 18.004 um and fail
   * - PMOS 18.000 um from an NWell tie in its NWell, and 5 nm farther
     - pass, then fail
   * - two ties at unequal distances, in both orders, near (4.44 um) and
       beyond the 25 um of the first try (40.44 um)
     - the nearer
   * - NMOS between two ties 20 um apart
     - 10.000 um at the middle of its diffusion
   * - two devices at unequal distances, in both orders
     - the farther is the worst
   * - an NWell tie beside an NMOS, a substrate tie beside a PMOS, a tie in
       another NWell, a tie without a Cont
     - not counted
   * - a device with no tie
     - fails and is listed
   * - two gates on one strip
     - each device ends at the other's gate
   * - a triangular tie
     - the distance to its slanted edge
   * - a device in a subcell placed with an offset and a flip
     - the same figures as the flat copy, and the subcell's name
   * - missing GDS, two garbled GDS, no devices, NMOS only, PMOS only, no such
       top cell, several top cells, a limit of 0, -1 or nan
     - exit 1 with a message
   * - the kit's sg13g2_and2_1
     - 1.290 um and 1.570 um
   * - built ``tap`` and four or five xor2_1
     - the hand figures above, pass with four and fail with five (19.110 um
       and 19.135 um)
