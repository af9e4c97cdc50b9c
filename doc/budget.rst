Budget
======

CI must end within 60 minutes on two cores. The table gives the time of every
step of ``.ci/run`` in two runs of commit f9422d9 on clean clones with an
empty HOME, started together on 2026-12-20, as ``scripts/timed`` and
``.ci/run`` printed them. One ran under ``taskset -c 0,1`` (two cores), the
other under ``taskset -c 2-7`` (the machine's other six cores), so neither
took cores from the other. Characterisation runs its two corners at once, one
ngspice thread each, ``versus_kit`` runs at most two ngspice runs at a time,
and the block's flow runs with two threads. Every other step of the project
uses one core, and signoff runs its checks side by side.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 48

   * - step
     - 2 cores (s)
     - 6 cores (s)
     - contents
   * - venv and pip
     - 25
     - 26
     - the virtual environment, ``requirements.txt``
   * - pytest
     - 412
     - 413
     - 468 tests and one listed miss, with builds of every cell
   * - kit
     - 3
     - 2
     - the kit references mapped again and compared
   * - netlist and views
     - 178
     - 178
     - the block's netlist, then GDS, CDL, LEF and Verilog of every drawn
       cell
   * - contacts, extract
     - 3
     - 2
     - the contact rule on every GDS, ``signoff extract`` of the drawn cells
   * - char
     - 317
     - 323
     - both corners, 523 runs each (307 s and 315 s on two cores)
   * - block flow
     - 102
     - 103
     - ORFS from the netlist to the final GDS, two threads
   * - block checks
     - 10
     - 10
     - cell count, 65,536 products and the wrong copy, tie distance, timing
       and power report
   * - signoff
     - 449
     - 402
     - every check; of the checks run side by side, ``spec`` (the
       versus_kit bench at both corners) took 329 s and 265 s, ``faults``
       118 s and 135 s, ``routed`` 144 s and 44 s
   * - all of ``.ci/run``
     - 1500
     - 1460
     -

A whole CI run takes 25 minutes on two cores, against the 60 minutes allowed.
The run on six cores is hardly faster, because the longest steps (pytest,
views, the two corners of characterisation, the flow on its two threads) use
one or two cores each. The step ``band``, which checks the Metal2 band of
every built GDS and takes under a second, was added after these runs.

The steps of the plan's budget compare as follows on two cores. pytest took
6.9 minutes against the 2 planned, and cells, views and extraction 3.0
minutes against 2. Characterisation took 5.3 minutes for both corners against
12 for each. The block's flow and checks took 1.9 minutes against the 15
planned for the block and the shuttle steps, of which the shuttle steps are
not built. signoff took 7.5 minutes against 25.

The block's flow stages in the six-core run were synthesis 1.1 s (the
netlist is copied), floorplan with taps and power grid 2.2 s, placement
3.9 s, the clock-tree stage 6.4 s with nothing to build, routing 39.0 s and
finish 8.2 s, and the rest of the 103 s is the flow's start-up for each step.
:doc:`block` gives the block's figures.
