Layout generation
=================

A cell module gives its transistors as CMOS pairs on shared gate columns,
grouped in stages, and ``treslice/build.py`` turns them into a slice in three
steps with one job each. The placer orders the columns and places the gates
(``treslice/placer.py`` and ``place()`` in ``treslice/primitives.py``), the
router connects the nets on a grid of the slice (``treslice/router.py``), and
the drawer turns the placement and the routes into shapes
(``treslice/drawer.py``). The frame they work in is described in
:doc:`template`.

Placement
---------

Each stage is ordered so that neighbouring columns share diffusion where the
netlist allows, which are the Euler paths through its NMOS and PMOS networks.
A stage of up to ``MAX_EXHAUSTIVE`` (7) columns takes every order with the
fewest diffusion breaks. A longer stage starts from a greedy chain of
columns and is improved by ``SWAP_ROUNDS`` (3) rounds of pairwise swaps.
Stages keep their left-to-right order, and each stage in turn takes its best
order with the others fixed, for ``DESCENT_ROUNDS`` (2) rounds.

Each device of an order is then flipped, by dynamic programming over its
columns, so that the row has the fewest diffusion breaks. Several
orientations often give as many breaks, and among them the one that leaves
the fewest outputs, and then the fewest other signal nets, on widened
diffusion is taken. Widened diffusion is an unshared source or drain at a
break or at a row end, and a node that the other row shares across a break,
because the break pitch stretches it. Rails count nothing there. In xor2_1
this moves the PMOS break from the gap where the NMOS share X to one where
they share VSS, which cuts the NMOS drain area of X from 0.703 to
0.326 um². Of equal orientations the first found is kept, so the same order
always gives the same stack.

A cell module can give a stage as ``placer.Fixed``, whose columns keep the
order given, and can ask for room between its stages with ``STAGE_GAP`` in
nm, which widens the contacted gap after the last column of every stage but
the last. c43_1 uses both (see :doc:`cells`). A gap that holds uncontacted
diffusion cannot be widened, and asking for it fails, as does room that is
negative, not a multiple of 10 nm or after the last column.

Orders are ranked by the count of nets that pass each gate and contact
column against the Metal1 tracks left there. Every column loses the gate-pad
track, and a contact column also one track for each source or drain that it
holds. The rank then takes the width, the worst column, the sum of passing
nets and, last, how far the outputs lie from the slice pitch. A placement
whose passing nets exceed the tracks of a column plus the two Metal2 levels
fails with a message that names the column and the nets.

A drain net with terminals in both halves must cross the gate-pad row
somewhere in its span, and at that column it cuts every Metal1 track. Where
every column of such a net's span has another net passing, the count shows
that Metal1 cannot carry the cell, and only then does the router get the two
horizontal Metal2 levels.

Gates are placed at the contacted pitch (0.51 um), at the uncontacted pitch
(0.48 um) across a diffusion node inside a series stack, and at the break
pitch (1.02 um) across a diffusion break. Outputs that lie closer than the
slice pitch are spread apart by widening the contacted gaps between them. The
remaining slack of a cell wider than its gates widens the other contacted gaps
by up to ``SPREAD_MAX`` (0.27 um) each, which lets a drain cross between two
gate pads without moving them. What is left centres the row in the cell.

Routing
-------

The router builds a networkx graph of the slice. Its Metal1 nodes lie on the
eight slice tracks at every gate, moved-pad, contact and Metal2 track
position, joined by wires along the tracks and across them. A gate is reached
at one of its pads, a source or drain at one of its contact sites and a pin at
a Via1 under its Metal2 rectangle on an inner track within one track of its
net's devices. A pin's rectangle is 0.84 um tall and centred on its Via1,
except that it is kept inside the Metal2 band of :doc:`template` and, where
the Via1 allows it (Via1 on the tracks at 1.66 and 2.00 um), between the two
horizontal Metal2 levels at M2.b from each (from 1.29 to 2.37 um), so that a
level can pass under or over the pin's track. Centred on the Via1, a pin on
either track reached into one level. Via1 joins Metal1 to Metal2 on every inner track and slice
track, and vertical Metal2 jumpers join the Via1 of one track. Every node and
edge carries the shapes that it draws, and before routing each item is
checked against the rails, rail straps, gate lines and side-edge keep-outs and
against every other item. Two items clash where their shapes break a space
rule of the rule table.

Nets are routed in a fixed order, shortest span first, by negotiated
congestion. Each net is a Steiner tree grown from its first terminal by
shortest paths to the nearest terminal not yet reached. An item costs its
length in nm (a node 10, a moved pad 80 more, a Via1 1500, Metal2 four times
its length), plus its history, times one plus the present factor for each
other net that uses a clashing item. After a pass every clashing item's
history rises by ``HISTORY_STEP`` (100) and the present factor by
``PRESENT_GROWTH`` (1.5, from 0.2), and every net is routed again.
After ``MAX_PASSES`` (50) passes with a clash left, generation fails with a
message that names the cell, the two nets and the place. Ties between equal
paths break on the items' order, so every route is the same on every run and
under any hash seed.

Output pins are fixed on tracks t, t + P and so on.

Placement search
----------------

A build does not search. Each cell module keeps the placement that the search
chose as ``PLACEMENT``: the sites, the column order of every stage by the
first device of each column, the output tracks and the placer's rank. The
build places the stages in that order, checks the result against the circuit
and routes it once. A kept placement that names columns that a stage no longer
holds, changes the order of a ``placer.Fixed`` stage, gives tracks to other
outputs, or now places in other sites or at another rank fails with a message
that names the cell and the search command. So does a kept placement that no
longer routes.

``python -m treslice.build --search CELL`` runs the search and prints the
placement to keep, in the form of ``PLACEMENT``, and whether it equals the one
that the module keeps. The search starts at the narrowest width that the pins
allow, or at the width that a cell module gives as ``SITES`` (fa_1 gives 24,
because its first eight placements did not route in 22 or 23 sites). It tries
the output tracks nearest the output drains (three at most) and the first
``PLACEMENT_TRIES`` (8) placements at each width, and widens the cell a site at
a time, up to ``WIDER`` (8) sites, until one routes. Of the placements that
route at the narrowest width, the one with the least Metal1 and Metal2 is
kept. The search must run again after any change to a cell's circuit, its
stages, the rule table or the router, and its output then replaces the
module's ``PLACEMENT``.

Drawing
-------

The drawer draws every routed item, with a Cont wherever a net uses a contact
site of its own source or drain, and then:

1. adds contact fill on further sites of each terminal (see :doc:`template`);
2. closes every space under M1.b between shapes of one net (see below);
3. lengthens a Metal1 piece under M1.d along one of its wires;
4. adds a Cont wherever a net's Metal1 still lies over its own diffusion with
   room for one, using the contact rule's own definition of that room.

A space under M1.b is found by KLayout's space check on the merged Metal1
of one net, which returns a pair of edges. The fill is the box between the
two edges over the length where they face each other, rounded out to the
5 nm grid. The Euclidean check also reports the parts of both edges that lie
within the rule of the other edge's corner, so the bounding box of the pair
can reach past the notch to another net, and a fill of that box was refused
in several column orders of xor2_1 that route. Edges that meet only corner to
corner are filled with the bounding box of the pair. A fill is left out
where it comes closer than a space rule to another net, and the space then
stays for the check below.

It then checks that no two nets come closer than a space rule, runs KLayout's
space check on every layer, checks that every Metal2 shape lies inside the
Metal2 band of :doc:`template`, and checks the metal area rules and the
side-edge keep-outs. Any finding fails the placement, and the search goes on to the next.

The build prints, for each logic cell, its sites, transistors, the pieces and
length of horizontal Metal2 and of Metal2 jumpers, and the routing passes.

Contact rule
------------

``python -m treslice.contacts GDS...`` (``make contacts``) checks every top
cell of each file. A terminal is a piece of Activ not under GatPoly. Its own
Metal1 is every Metal1 polygon that touches one of its Conts, and a terminal
with no Cont (a node inside a series stack) is skipped. The rule fails where
a Cont fits in the room left on a terminal under its own Metal1, which is the
terminal shrunk by Cnt.c, less GatPoly grown by Cnt.f and every Cont grown by
Cnt.b. The room test keeps a window of exactly Cnt.a, so a Cont that fits with
no margin is found. A missing, unreadable or empty GDS, or no file at all,
fails the check too.
