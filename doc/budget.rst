Budget
======

CI must end within 60 minutes on two cores. The table gives the time of every
step of ``.ci/run`` on a clean clone of commit 21e56ae with an empty HOME, as
``scripts/timed`` and ``.ci/run`` printed them. Characterisation runs its two
corners at once, one ngspice thread each, and ``versus_kit`` runs at most two
ngspice runs at a time. Every other step uses one core.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - step
     - time (s)
     - contents
   * - venv and pip
     - 10
     - the virtual environment, ``requirements.txt``
   * - pytest
     - 155
     - every test, with a build of every cell
   * - kit
     - 1
     - the kit references mapped again and compared
   * - views
     - 83
     - GDS, CDL, LEF and Verilog of every drawn cell
   * - contacts
     - 0
     - the contact rule on every GDS
   * - extract
     - 2
     - ``signoff extract`` of the drawn cells
   * - char
     - 206
     - both corners, 523 runs each (199 s and 205 s)
   * - signoff
     - 209
     - every check, of which ``spec`` (the versus_kit bench at both
       corners) took 132 s and ``faults`` 77 s
   * - all of ``.ci/run``
     - 667
     -

The sign-off line, from the built views to the verdict (extract, char and
signoff), took 417 s in that run. The plan's budget for characterisation is
12 minutes for each corner on one core, and each corner took about 3.4 minutes
for three logic cells.
