Design review
=============

The plan was reviewed before any design work by working concrete cases
through it at the worst corner and recomputing its budgets. Only faults shown
with a failing case were kept, and the plan was fixed for each. Rows 1 to 11
come from that review, and rows R2.1 and R2.2 from a second review of the
plan. Where the fix belongs to later work, the last column names the part of
the plan that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 11 29 22

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - The stock flow deletes the block's unloaded spare and tie cells,
       removes buf_4 and puts kit buffers on the ports. ``routed`` then fails
       and the gate-level simulation cannot elaborate.
     - blocks sign-off
     - Netlist through ``SYNTH_NETLIST_FILES``, ``dont_touch`` on every
       library instance before floorplan, Icarus with the kit's whole Verilog.
     - ``make block``: ``python -m treslice.census`` counts each library
       cell of the final netlist and DEF against the plan
       (``tests/test_census.py``), ``python -m treslice.gatesim`` runs every
       product of the routed netlist with the kit's whole Verilog, and
       ``routed`` in every sign-off run (:doc:`block`).
   * - 2
     - Characterising every arc over a 7 x 7 grid with a side-state search per
       arc takes 69 to 152 min per corner, longer than CI may run.
     - blocks sign-off
     - One search transient per input over every side state, merged states,
       one transient per input, state and grid point, a 5 x 5 grid unless
       7 x 7 fits, and a counted budget per corner with the 7-3 timed first.
     - ``python -m treslice.char`` printed 523 runs in 247 s (typ) and
       249 s (slow) for xor2_1, ha_1 and fa_1 on a 5 x 5 grid, recorded in
       :doc:`budget`; ``tests/test_char.py`` (run limit just past, slowest
       state and merge in both orders). The 7-3 is not drawn yet, so it was
       not timed first.
   * - 3
     - Metal1 tracks at 0.42 um and 3.36 um lie 0.12 um from the rails, under
       M1.b and M1.e. A wire on them breaks drc.
     - blocks sign-off
     - No wire on the rail-side tracks. The channel levels lie inside the
       band of the six usable tracks.
     - ``tests/test_template.py`` and ``tests/test_router.py`` (no wire on the
       rail-side tracks), signoff drc.
   * - 4
     - At a Metal2 offset of 0.24 um only 87 of 283 kit signal pins have
       on-track access, against 273 at offset 0. The B pin of sg13g2_and2_1
       lies between tracks in both cases.
     - costly
     - Kit offset 0 and pitch 0.48 um kept, slice pins on inner tracks at
       x = 0.48 k um.
     - ``tests/test_router.py`` checks every pin's track. The block's route
       found an access point for every slice pin and ended with no
       violation (:doc:`block`).
   * - 5
     - OpenROAD's tapcell at a distance of 36 um leaves a row start 36 um from
       a tie, against 20 um in LU.a and LU.b.
     - blocks sign-off
     - The tie distance is stated on devices (18 um, row ends included), and
       the tap also serves as end cap.
     - ``python -m treslice.ties`` on the routed block's GDS in
       ``make block`` (``tests/test_ties.py``, :doc:`ties`), drc of
       ``routed``.
   * - 6
     - A 7-3 of 40 to 61 um with ties only at its ends has its centre 20 to
       30 um from a tie and breaks LU.a in signoff's drc.
     - blocks sign-off
     - Slices wider than 32 um carry tie columns.
     - Tie columns in wide slices, drc of c73_1.
   * - 7
     - On a track grid no two Metal1 shapes are 0.18 um apart, so the
       m1_space fault draws the same GDS and goes uncaught.
     - blocks sign-off
     - The slice tracks lie M1.a plus M1.b apart, so wires on neighbouring
       tracks are exactly M1.b apart, and the contact sites lie on the tracks.
     - ``tests/test_faults.py``: with the patched space the tracks and sites
       move to 0.335 um, and the generator's own space check refuses every
       placement of xor2_1 (Cont spaces under Cnt.b among them). The
       m1_space ``[[fault]]`` runs that build as its command, and signoff
       credits the catch.
   * - 8
     - CI failed only on ``SIGNOFF FAIL`` or ``SIGNOFF ERROR``, so a missing,
       killed or crashed signoff passed.
     - wrong result
     - ``treslice/verdict.py`` runs signoff and fails unless it exits 0 with
       ``SIGNOFF PASS`` or ``SIGNOFF OPEN`` as its last line.
     - ``tests/test_verdict.py``.
   * - 9
     - buf_4, fa_2, c73_1, inv_1 and tiehilo come after the block step, so the
       first set could not reach a routed block.
     - costly
     - A first-set block with the kit's buffer and tie cells, fa_1 on the
       carry chain and no 7-3. ``routed`` stays pending until the full set.
     - First-set block run.
   * - 10
     - Sign-off repeats uncounted searches (448 runs per corner for the 7-3
       without ``when``, versus_kit on both sides, every cell rebuilt for each
       fault), 24 to 47 min in all.
     - costly
     - A fault rebuilds only the cell it damages, and the sign-off line is
       measured and replaces the estimate. The searches of versus_kit are
       those of R2.2.
     - :doc:`budget`: the sign-off run took 156 s, of which versus_kit
       115 s and the two faults 40 s; each fault remakes one cell.
   * - 11
     - An NMOS band from 0.36 um and a PMOS band to 3.42 um broke Gat.d at
       abutment with the flipped row and pSD.i in drc. Tie contacts off the
       kit's grid broke CntB.a1 and CntB.b.
     - blocks sign-off
     - NMOS band from 0.48 um, PMOS band to 3.30 um, tie contacts on the
       kit's grid.
     - The frame constants and ``template.check()``, signoff drc and
       abutment of every cell.
   * - R2.1
     - Ideal input sources flatter a cell whose input drives a pass-gate
       source or drain, because the source supplies charge that a real
       driver would have to deliver.
     - wrong result
     - versus_kit drives every input on both sides through the kit's
       sg13g2_buf_1, measures delay from the buffer's input and counts the
       buffers' supply energy. xor2_1 takes its inputs on gates only.
     - ``benches/versus_kit.py`` and its tests; the delay and energy
       checks of :doc:`characterisation`.
   * - R2.2
     - The slowest side state found at one grid point is reused at the
       others, where another state can be slower.
     - wrong result
     - versus_kit searches the project's cell at the bench's own ramp and
       load. Characterisation re-times the slowest few states at the grid's
       corners and keeps the greatest delay.
     - ``tests/test_versus_kit.py`` (390 against 420 ps in both orders gives
       1.050 either way) and ``tests/test_char.py``
       (``test_slowest_state_in_both_orders``, ``test_merge_in_both_orders``);
       signoff's ``arcs`` check at both corners. Every arc of xor2_1, ha_1,
       fa_1 and c43_1 passes it. Three X1 arcs of c53_1 do not: the slowest
       state at a heavy load is neither kept nor among the few re-timed at
       the corners, and re-timing every state there makes the merge need
       more than six states (rows ``treslice:arcs:c53_1`` and
       ``budget:kept_states``, :doc:`characterisation`).

Review of the in-slice Metal2 levels
------------------------------------

Full-height contact strips leave the channel between the NMOS and PMOS strips
as the only place for horizontal Metal1, and xor2_1 did not route on Metal1
alone in any of its 120 column orders. The router therefore also uses Metal2
on three horizontal levels inside a slice, as described in *Slice frame*. A
reviewer who had only the plan and this change worked cases through it on the
generated cells, with OpenROAD, ngspice and the kit's deck, and the table below
keeps what was shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 11 29 20

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - M1
     - A 28-transistor mirror fa_1 in 14 columns has a channel density of at
       least 5 and did not route in any of its 300 lowest-density orders,
       with or without pins. Gate pads at 0.51 um pitch close the middle
       Metal1 level to through wires.
     - blocks sign-off
     - The router was replaced (see Router change). The placer searches
       stages over 7 columns by pairwise swaps.
     - fa_1 is a 28-transistor mirror adder and routes in 24 sites, with
       its two inverters in a stage of their own. With each inverter inside
       its network's stage it still does not route (pending row
       ``router:inverters_inside_stages``).
   * - M2
     - xor2_1 with the kit's NOR2 widths measured 1.027 to 1.031 in delay and
       1.042 to 1.046 in energy against sg13g2_xor2_1 after extraction.
     - blocks sign-off
     - NOR2 widths from the project's own sweep (0.55 and 0.84 um), pins
       joined last, least routed metal among the placements. On the slice
       grid the extracted ratios are 1.020 to 1.022 and 1.019 to 1.020, still
       over 1.0.
     - ``benches/xor2_sizing.py``, pending rows of ``xor2_1_delay_ratio``
       and ``xor2_1_energy_ratio``.
   * - M3
     - The Metal2 bars at y = 0.63 and 3.15 um cross every inner track of
       xor2_1, so no vertical Metal2 crosses a slice. In a routed 8 x 8
       multiplier of kit cells with its xor cells swapped for xor2_1, Metal2
       resources fell from 2364 to 1682 at 60 % utilisation and Metal4 wire
       rose from 330 to 1468 um at 85 %, with no violation.
     - costly
     - The bars are gone. xor2_1 uses no Metal2 but its pins, and ha_1 uses
       three pieces of horizontal Metal2 (1.44 um) and seven jumper steps.
     - Build report of each cell; pending row ``router:metal2_ha_1`` until
       the block measures it.
   * - M4
     - The device limits of 0.74 and 1.12 um rejected devices that the
       regions hold.
     - minor
     - The limits are the regions, 0.96 and 1.24 um.
     - ``template.check()`` and ``tests/test_template.py``.
   * - M5
     - xor2_1 had the kit cell's topology and every one of its widths.
     - minor
     - The NOR2 widths come from the project's own sweep, recorded in the
       cell's description.
     - ``benches/xor2_sizing.py``.

Checked and found to hold: Via1 stacked on Cont meets every kit rule; an NMOS
of 0.64 to 0.96 um and a PMOS of 0.98 to 1.24 um give the same strip ends;
TritonRoute reached every pin of xor2_1 in every orientation; the Metal2 of a
slice stays 0.245 um from its side edges and clear of the flipped row and of
the power grid; a fingered buf_4 builds in 8 sites.

Router change
-------------

The revision of *Layout generation* (placer, router and drawer apart, slice
Metal1 on a grid of its own, contact sites, bent gate poly, horizontal Metal2
only where a count shows the need) was read by a reviewer who ran the
project's placer on a 28-transistor mirror adder and worked the kit's rules
through the scheme. The rows below are that review's findings and what covers
each in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 11 29 20

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - RC1
     - At the ``_1`` widths only the channel track can hold a gate pad
       (Cnt.e), and a drain wire in a contact column passes 0.095 um from
       the pads on either side, so no drain net can cross between the NMOS
       and PMOS halves.
     - blocks sign-off
     - Gate pads may move 0.085 um to either side of their gate line, with
       their Metal1 endcaps above and below, which leaves M1.b to a drain
       wire between two moved pads. A Metal2 jumper is the other way across.
     - ``tests/test_router.py::test_drain_crosses_between_moved_pads``
       routes a drain between two gates at the contacted pitch through
       both moved pads. drc and lvs of xor2_1, ha_1 and fa_1.
   * - RC2
     - On the 0.42 um tracks a contact column leaves three through tracks,
       and the mirror adder passes five or six nets at its rail columns.
     - blocks sign-off
     - Eight slice tracks at 0.34 um, a count of passing nets against free
       tracks at every column before routing, and horizontal Metal2 on two
       levels only where the count shows the need.
     - ``tests/test_placer.py`` (a column one net past its tracks fails and
       names the column and the nets, the two levels carry two more).
       fa_1, the 28-transistor mirror adder, routes in 24 sites, and the
       goal ``fa_1.area_um2`` (43.546 um² against 50.8032 um²) passes in
       signoff.
   * - RC3
     - With contact sites only on the 0.42 um tracks a 0.42 um NMOS gets no
       Cont, and a rule of "fewer Conts than the width allows" fails every
       ``_1`` output stage.
     - wrong result
     - Sites on the slice tracks at the contact pitch. The contact rule
       (``treslice/contacts.py``) fails where a Cont fits under a
       terminal's own Metal1 and is missing, and the drawer fills every such
       place before it writes the cell.
     - ``tests/test_contacts.py``, ``make contacts`` on every built cell.
       The fa_cont fault leaves out the leftmost and lowest Cont on fa_1's
       CO. In the mirror adder as drawn that is the only Cont on the NMOS
       drain of CO, so lvs catches it (the drain is a net of its own), and
       the fault is declared as ``fails = "lvs:fa_1"``. In the three-stage
       adder drawn before, the same Cont was one of two and the contact rule
       caught it.
   * - RC4
     - Contact fill checked only crossing wires, and a fill Cont beside a
       gate riser put its Metal1 0.095 um from the riser.
     - wrong result
     - Every fill Cont, with its Metal1 and its join along the column, passes
       the same clash test as the routes, and fill never reaches past a site
       left empty.
     - ``tests/test_router.py::test_fill_site_beside_a_riser_stays_empty``,
       drc of xor2_1, ha_1 and fa_1.
   * - RC5
     - The 2P + 2 width rule for every cell widened xor2_1 to 18 sites and
       ha_1 to 18 (32.66 um²), and the capacity target named a kit full
       adder that the kit does not have.
     - blocks sign-off
     - Minimum width by output count (2P + 2 for three, P + 2 for two, none
       for one), and every pin needs an inner track of its own. The target is
       the specification's fa_1 limit of 28 sites.
     - goals ``xor2_1.area_um2`` (14.515 um², 8 sites) and ``ha_1.area_um2``
       (21.773 um², 12 sites) pass in signoff;
       ``tests/test_views.py::test_adder_outputs_a_pitch_apart_within_the_area_limit``
       for ha_1 and fa_1.

The 28-transistor mirror adder first failed to route in 28, 32, 36 and 44
sites, because its output inverters sat between and inside the two networks,
where every input wire passes and each inverter's drain crosses from the NMOS
to the PMOS half. With both inverters in a stage of their own at the right
end, and with the router taking up every net again in each pass, it routes
in 24 sites, and fa_1 is that adder (see *Full adder topology*). The first
arrangement stays a listed miss (pending row
``router:inverters_inside_stages``).

Full adder topology
-------------------

For a time fa_1 was a three-stage static adder of 30 transistors (A xor B,
an AOI22 carry and a second XOR), because the mirror adder did not route.
This section keeps the review of that adder. fa_1 is now the mirror adder of
*Cells*, and the rows below say what that change gave. A reviewer who had only the plan and the
change simulated the extracted fa_1 at both corners beside the kit
composition (two sg13g2_xor2_1, sg13g2_and2_1, sg13g2_a21o_1) with a bench of
its own, written for the review and not committed, in the way of
``benches/xor2_sizing.py``: inputs through sg13g2_buf_1 from 60 ps ramps,
four sg13g2_inv_1 on each output, 256 vectors from seed 1. All 8 states and
24 single-input transitions gave the right S and CO, every output within
0.3 mV of its rail, and no output switched twice.

.. list-table::
   :header-rows: 1
   :widths: 6 34 11 29 20

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - FA1
     - B rising from A = B = CI = 0 reaches S in 365.1 ps at typ and
       566.4 ps at slow, against 345.9 ps and 534.4 ps for the kit
       composition with P on the a21o's A1 pin (ratios 1.056 and 1.060, and
       1.040 and 1.044 with P on A2), over the limit of 1.0. P carries
       3.65 fF of extracted wiring against 1.89 fF on the kit's P, and with
       P's wiring scaled to 1.89 fF the ratio is 1.001 and 1.002. The energy
       ratio is 0.984 to 0.991.
     - blocks sign-off
     - The mirror adder has no P. Its worst arc, B falling with A low and
       CI high to S, gives 1.008 at typ and 1.021 at slow in versus_kit,
       still over 1.0.
     - Pending row ``treslice:spec:fa_1_delay_ratio`` with the mirror
       adder's figures.
   * - FA2
     - CI falling from A = 1, B = 0, CI = 1 reaches CO in 226.8 ps at typ
       and 346.5 ps at slow, against 205.2 ps and 312.8 ps for the kit
       (1.105 and 1.108). COb rises through two 0.84 um PMOS in series, and
       CI sits at the VSS end of its NMOS stack. An 8-bit ripple falls in
       1214 ps against 1035 ps at typ (1.173) and 1918 ps against 1640 ps
       at slow (1.170).
     - costly
     - The mirror adder carries from CI to CO through COb and one
       inverter. In versus_kit its slowest CI to CO arc takes 249.1 ps at
       typ and 381.7 ps at slow against the composition's 328.7 ps and
       512.4 ps, and with A high and B low 249.1 ps against 249.3 ps at typ.
       The reviewer's 8-bit ripple bench was not committed and was not run
       on the mirror adder.
     - ``versus_kit --arcs`` at both corners.

The reviewer's composition has no wiring between the kit cells, as the plan's
reference has none. Checked and found to hold: the extracted netlist matches
the schematic device by device, no node is driven to both rails in any
state, and the static carry hazard from A = B = CI = 1 lifts COb to 545 mV but
moves CO by 18 mV only.

Planner rule
------------

The planner's stage counts were compared with an independent count, and the
change of the planner's rule was read by one reviewer, who worked the rule on
every counter set for N from 2 to 32. The rows below are the findings that
concern the planner and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 11 29 20

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T1
     - Each column's cover was chosen alone, without the outputs that arrive
       from the two columns below, so a column grew again in the next stage.
       The 8 x 8 compressor plan took 6 stages where Dadda's takes 4, and
       16 x 16 took 6.
     - wrong result
     - A height target for each stage, the least that every column of the
       next stage meets with the arriving outputs counted, columns covered
       from the least significant up. The 8 x 8 plan now takes 3 stages and
       16 x 16 takes 4.
     - ``tests/test_tree.py``:
       ``test_compressor_never_more_stages_than_conventional`` (N from 2 to
       32, eight counter sets),
       ``test_a_column_that_meets_the_target_alone_takes_the_carries_into_account``,
       ``test_stage_counts_reported``; the study in :doc:`tree`.
   * - B3
     - With the set c43, fa, ha a greedy cover prefers a 4-3 to a full and a
       half adder, and its third output overfills the column two up. The
       9 x 9 plan took 5 stages against Dadda's 4.
     - wrong result
     - A stage whose covers miss Dadda's next height at every target is
       covered by Dadda's rule. With the rule as built the fallback covers a
       stage in 15 plans of that set and 6 of the set c73, c43, fa, ha for N
       from 2 to 32.
     - ``test_stage_falls_back_on_dadda_where_the_greedy_covers_miss``
       (9 x 9 with c43, fa, ha: second stage by Dadda's rule, 4 stages) and
       the stage test over every set that holds fa and ha.
   * - B4
     - Area alone breaks 5 of the 9 first-stage ties of the 8 x 8 plan, and
       ties broken on the LEF of drawn cells would change the plan as each
       counter is drawn.
     - minor
     - Ties are broken on the kit compositions' areas, a fixed table in the
       planner, and then on the fixed order c73, c53, c43, fa, ha, where two
       covers cost the same (a 5-3 and a half adder against a 4-3 and a full
       adder, 145.152 um² each). In the rule as built the first stage of
       8 x 8 covers 9 columns, and area decides 5 of them.
     - ``test_tie_areas_are_the_kit_compositions`` (the table against the
       areas of ``benches/kit_compositions.py``),
       ``test_area_breaks_ties_in_both_orders``,
       ``test_equal_area_goes_to_the_fixed_order``,
       ``test_the_order_of_a_counter_set_never_changes_the_plan``,
       ``test_same_plan_every_run``.

Block trial
-----------

A trial of the block's ORFS flow with the drawn cells, outside the project,
and a second reading of the changed plan gave the rows below. The block now
built in ``make block`` follows the trial's facts (see :doc:`block`).

.. list-table::
   :header-rows: 1
   :widths: 6 34 11 29 20

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - xor2_1's X pin reached down to y = 0.22 um. The power grid puts a
       Metal2 pad on each rail under every TopMetal1 stripe, so an xor2_1
       under a stripe put its pin about 0.075 um from the pad (M2.b 0.21 um). The
       first routed mult8, with the spare xor2_1 under the stripe, showed
       exactly this finding at (32.64, 56.88) um.
     - blocks sign-off
     - Every Metal2 shape of a cell lies between y = 0.43 and 3.35 um, and
       the generator refuses to draw one outside. xor2_1's X pin now runs
       from 0.43 to 1.27 um.
     - ``tests/test_band.py`` (every built cell, a shape just outside each
       edge), and the spare xor2_1 placed with its X pin under the first
       TopMetal1 stripe by ``block/mult8/under_stripe.tcl``, so that
       ``routed`` checks it in every sign-off run.
   * - P2
     - ``set_dont_touch`` makes ``global_connect`` skip the instance, so in
       the trial every slice's VDD and VSS were on no net and only LVS would
       have shown it.
     - blocks sign-off
     - ``block/mult8/keep.tcl`` joins the supplies first, then sets
       ``dont_touch`` on every instance of the planner's netlist, and stops
       the flow if any supply pin is left on no net.
     - The lvs item of ``routed`` (1986 devices match) in every sign-off run.
   * - B1
     - With ``treslice:routed`` pending as a whole, the routed check's drc and
       lvs items are open too, and a block with floating slices or a pin
       against a power pad lands green.
     - costly
     - No whole-check row. Each row cell that is not drawn has its own row,
       on the item that signoff names after the cell while its layout is
       missing (``treslice:routed:buf_4`` and the like), so the block's drc,
       lvs and ``uses/CELL`` items gate CI.
     - ``signoff/pending`` and every sign-off run in CI.
   * - B2
     - Characterisation cost grows with the transistors and the kept side
       states, and the plan's estimate put c43_1 and c53_1 at about 18
       minutes a corner more, which would break the budget of 12 minutes a
       corner and CI's 60 minutes on two cores. The first run on c43_1's
       schematic kept 31 of its 32 states and took about 20 minutes a
       corner, because twin states within 0.3 % of each other were all kept.
     - blocks sign-off
     - States within 1 % of the slowest count as tied, the fewest states
       that hold a tied-slowest state for every arc are kept, the corners of
       the grid time the kept and the slowest untied state, and inner points
       take fewer steps and a shorter tail (see :doc:`characterisation`).
       The drawn c43_1 keeps 17 of 32 states, and the four logic cells took
       11.4 minutes for both corners at once in one run and 12.4 and 12.6
       minutes in the two CI runs, just over the budget. A whole CI run took
       52 minutes on two cores. With c53_1 the projection is about 30
       minutes a corner, so the next cheaper step comes before c53_1 joins.
     - The runs, seconds and kept states that ``treslice.char`` prints for
       every cell, the tests of the merge in ``tests/test_char.py``, and
       :doc:`budget` (the measured run, the projection and the whole CI run
       under ``taskset -c 0,1``).

Throughput
----------

c43_1 added 27 minutes to the two-core CI run, and the plan's
*Characterisation* section was changed to state a budget for the whole
library, a cap on kept states and an accuracy bar against a converged
reference. A reviewer recomputed the budget and ran ngspice's ``alter`` on a
small circuit in shared mode. The rows below keep that review's numbering;
R2 is the comparison bench's, built with the build throughput issue.

.. list-table::
   :header-rows: 1
   :widths: 6 34 11 29 20

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A third of the cost of a run leaves the whole library at 27 to 32
       minutes a corner, against the budget of 12, because c53_1 and c73_1
       add about 19 and 47 to 61 minutes to today's 12.5.
     - blocks sign-off
     - Each cell's deck is loaded once a corner and only its sources, loads
       and analysis change. The step limit follows slew and load with
       ngspice's truncation-error control held tight. Inputs keep at most six
       states. On the same machine at the same time the four drawn cells took
       462 and 473 s a corner by the earlier procedure and 347 and 361 s by
       this one, 24 % less, because the tighter tolerances that the accuracy
       bar needs take back most of what the cheaper runs save. The whole
       library is projected at about 62 minutes a corner from the stand-ins,
       still five times the budget (see :doc:`budget`).
     - The runs of :doc:`budget` (``python -m treslice.char`` beside the
       earlier procedure, ``benches/char_standins.py``) and the row
       ``budget:characterisation`` in ``signoff/pending``.
   * - R2
     - ``versus_kit`` timed every single-input transition of both sides at
       a 2 ps step: 896 for c73_1 on each side, about 128 minutes on the
       bench's two slots, longer than CI's whole budget.
     - blocks sign-off
     - The bench searches every transition of both sides under tight
       truncation control (``SEARCH_TRAN``, ``SEARCH_OPTIONS``), each
       entered through the states that the search's walk passes before it,
       and times again at 2 ps only the transitions within twice the
       search's error bound of the slowest of each output and edge, at most
       ``MOST`` of them and ``TIMED_PER_SIDE`` on one side; the worst arc
       comes from the fine timing. Its work is counted before any run as
       transitions times transistors a corner against ``WORK_PER_CORNER``.
       The ratios of the four drawn cells moved by less than 0.2 % at both
       corners (:doc:`comparison`). The drawn cells with c53_1's stand-in
       count 428,176, within the limit of 480,000. The whole library counts
       1,052,672, 574,464 of it for c73_1, and stays open.
     - tests/test_versus_kit.py (the choice with unequal delays in both
       orders, a transition just outside the error, a side just past its 64
       transitions, work just past the limit, the whole library as a listed
       miss); the before and after
       runs of :doc:`comparison`; the row ``budget:versus_kit_work``
   * - R3
     - Holding a new procedure within 1 % of the old one fails a better
       procedure, because the old one is itself up to 1.4 % under a finer
       run at the heaviest load.
     - blocks sign-off
     - Every input of xor2_1, ha_1, fa_1 and c43_1 under every side state at
       the grid's corners and middle point, 260 runs a corner, against the
       same run at 60 steps an edge and reltol 1e-4. No figure lies outside
       0.5 % or 1 ps in delay and slew or 1 % or 0.5 fJ in energy; the
       largest is 0.72 of the bar. The differences from the earlier Liberty
       and the kept states that changed are reported, not gated.
     - ``python benches/char_reference.py`` at both corners
       (:doc:`characterisation`, Accuracy), and signoff's ``liberty``,
       ``arcs`` and ``rebuilt`` on the new Liberty.
   * - R4
     - The run limit counted every side state kept, 2,047 runs for c53_1
       alone against 1,400, so c53_1 failed before its first run, and a limit
       large enough for c73_1 would guard nothing.
     - blocks sign-off
     - ``KEPT`` (6) states an input, the merge failing with the cell and the
       input where it needs more, ``most_runs`` counted with the cap, and
       ``MAX_RUNS`` (1900) chosen so that it runs at the measured 0.37 s a
       run fit in 12 minutes. The stand-ins need more than the cap: the
       c53_1 stand-in 7 or 8 states at three or four of its inputs and the
       c73_1 stand-in 7 to 10 at five or six, so counters of that structure
       fail the cap by name, and the library's worst case (4095 runs) is over
       ``MAX_RUNS`` (row ``budget:kept_states``). The drawn c53_1 keeps at
       most six (a faster circuit of 66 transistors needed seven at three
       inputs and waits, :doc:`cells`), but with it the library's worst case
       is 2212 runs, so a
       corner now compares that worst case with ``MAX_RUNS`` before any run,
       prints the overrun and stops at the worst case itself; the overrun is
       open as ``budget:characterisation`` (:doc:`budget`, c53_1).
     - ``test_merge_just_past_the_cap_names_the_input``,
       ``test_run_limit_of_the_cells_just_past``,
       ``test_most_runs_of_the_library_within_the_limit``,
       ``test_budget_line_just_past_and_at_the_limit``,
       ``test_budget_overrun_is_open_in_pending``,
       ``test_library_within_the_budget_runs`` (a listed miss),
       ``test_most_runs_of_the_counter_stand_ins_with_the_cap``, and the
       stand-in run of :doc:`budget`.
   * - R5
     - The cost of a run grows faster than the transistor count, so a
       projection per transistor understates c73_1 about threefold.
     - blocks sign-off
     - The projection comes from schematic stand-ins of c53_1 and c73_1
       (``tests/cases/counter_standins.py``) characterised with the procedure
       in use.
     - :doc:`budget` (Characterisation throughput) and
       ``tests/test_standins.py``.

Output loads
------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 11 29 22

   * - no.
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - L1
     - c43_1's and c53_1's X2 read the X3 pin, so X2's tables were up to 42 %
       fast when X3 carried more load.
     - wrong result
     - X2 reads a NOR2 copy of X3, and ``Circuit.check`` refuses an output on
       a gate.
     - ``make loads`` (``benches/output_loads.py``)
