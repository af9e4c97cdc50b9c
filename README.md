# treslice

treslice generates pitch-matched counter and compressor slices (xor2, half and full adders, 4-3, 5-3 and 7-3 counters and their support cells) for the reduction trees of multipliers on IHP SG13G2. Each cell is drawn by the project's own Python code from a rule table on a frame of the kit's CoreSite, so slices abut each other and the kit's cells. The drawn cells so far are xor2_1, ha_1, fa_1, c43_1, c53_1, tap and fill_1, and `signoff/pending` lists everything else of the specification.

## Setting up and running

On a fresh machine with the tools below, two commands do all the set-up.

| purpose | command |
| --- | --- |
| build every view of every drawn cell into `build/` | `bash .ci/run views` |
| pass the tests (pytest, views, contact rule, kit references, extraction, characterisation, unequal output loads, the routed block, sign-off, open items) | `bash .ci/run` |

`.ci/run` creates the virtual environment `.venv` with Python 3.11 (`python3.11` where it is on `PATH`, else `python3` where that is 3.11, else `python3.11` and `python3.11-venv` installed from the machine's Debian package sources; without any of these it stops and names what is missing), installs `requirements.txt` into it and then runs `make` with the given target (`test` by default). `make test` runs the steps that do not wait for each other side by side on the cores that it may use (`nproc`, which `taskset` narrows): the views are built over those cores, then pytest runs on all but two of them (pytest-xdist, at least one worker) beside extraction and characterisation, whose two corners take the other two; the block follows characterisation and sign-off follows the block. Each step's output is printed whole when the step ends. With the environment in place, `make`, `make test`, `make pytest` (the tests, after `make views`, on the cells that it built, handed over as `TRESLICE_BUILT`, under which a test that builds a drawn cell again fails; `pytest` alone builds them once in a folder of its own), `make views CELLS="xor2_1 tap"` (some cells only, in a worker process a core; `python -m treslice.build --jobs N` sets the count), `python -m treslice.build --search CELL` (searches a logic cell's placement again, which takes minutes, and prints it for the `PLACEMENT` of the cell's module), `make contacts` (the contact rule on every built GDS), `make band` (every Metal2 shape of every built GDS inside the template's Metal2 band), `make lib` (both Liberty corners into `build/lib/`), `make update-lib` (copies them to `lib/`), `make loads` (the X2 arcs of c43_1 and c53_1 with unequal loads on X3 and X2, against the built Liberty), `make kit` (maps the kit references again and compares them with `benches/kit/`), `make netlist` (the block netlist from the tree planner into `build/block/`), `make block` (the block mult8 placed and routed by ORFS in `build/block/`, then its cell count, every product at gate level, its tie distance and its report with the critical path and the latest arrival at the ripple adder's inputs; `BLOCK_COUNTERS=fa,ha BLOCK_WORK=build/block_faha` builds another counter set in a folder of its own), `make update-block-report` (copies the block's figures to `block/mult8/report.txt`), `make kit-block` and `make kit-block-report` (the same product from `a * b` on the kit's cells alone and its figures in `block/mult8_kit/report.txt`, run once for the comparison in `doc/block.rst` and not part of the tests), `make update-views` (copies freshly built LEF, CDL and Verilog to their committed folders) and `make pending` can be called directly with `.venv/bin` first on `PATH`.

## Tools

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off; `signoff run signoff/treslice.toml` |
| KLayout, Magic, Netgen, ngspice | called by `signoff` |
| ngspice's shared library `libngspice` | characterisation (`treslice/char.py`), one session for each corner, each cell's deck loaded once |
| Icarus Verilog | `treslice/gatesim.py`, every operand pair of the planner's and the routed block's netlist, with the cells' specify delays (`-gspecify`) |
| OpenROAD-flow-scripts in `$FLOW_HOME`, OpenROAD, OpenSTA | the block mult8 (`make block`) and the kit-only block (`make kit-block`), two threads each |
| Yosys 0.69 | `benches/kit_compositions.py`, which writes the kit references in `benches/kit/` |
| Python 3.11 with gdstk, numpy, networkx, klayout, pytest, pytest-xdist | the generator and its tests; klayout's `db` module runs the drawer's space check and the contact rule; pytest-xdist spreads the tests over the free cores |
| the IHP SG13G2 kit under `$PDK_ROOT` | rule decks, layer map and the kit's cells as neighbours and reference |

Only a run whose last line is `SIGNOFF PASS` is signed off. `make test` fails unless `signoff` exits 0 and its last line is `SIGNOFF PASS` or `SIGNOFF OPEN` (`treslice/verdict.py`). `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints.

## Sign-off configuration

`signoff/treslice.toml` includes `signoff/treslice.limits.toml`, an unchanged copy of the locked specification in `../shared/lock/signoff/`. After the lock changes, refresh the copy with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root and check it with `signoff lock`.

## Layout

| path | contents |
| --- | --- |
| `treslice/` | rule table, frame, circuit, primitives, placer, router, drawer, contact rule, cells and view writers |
| `lef/`, `cdl/`, `verilog/` | committed views, generated by `python -m treslice.build`; the Verilog delays come from the typical Liberty |
| `lib/` | Liberty of both corners, generated by `python -m treslice.char` |
| `benches/` | ngspice benches and their scripts: `versus_kit.py` is the sign-off bench that compares every drawn arithmetic cell with its kit reference, `kit_compositions.py` maps each function onto the kit's cells with Yosys into `benches/kit/`, `versus_kit_check.py` and `char_check.py` repeat figures of the bench and of the Liberty by other means, `char_reference.py` compares characterisation runs with converged ones and two Liberty files with each other, `output_loads.py` times the X2 arcs of c43_1 and c53_1 with X3 and X2 loaded unequally and compares them with the Liberty (`make loads`, in the tests), `char_standins.py` times the characterisation of the 5-3 and 7-3 stand-ins in `tests/cases/`, and `xor2_sizing.py` chose the NOR2 widths of xor2_1 |
| `signoff/` | sign-off configuration, locked limits and the open items |
| `tests/` | pytest; own inputs in `tests/cases/`, fault patches in `tests/faults/` |
| `block/mult8/` | the block's ORFS configuration, floorplan, tap and track scripts, constraints and netlist, the last written by `make netlist` (`python -m treslice.tree --width 8 --counters c53,c43,fa,ha --buffer sg13g2_buf_4 --spares xor2_1,ha_1,fa_1`). The planner prints the stages, counters, counter area and critical-path estimate of both strategies. `--counters c53,c43,fa,ha` restricts the compressor plan's counters, and `--liberty` names the Liberty of the estimate (the committed typical one by default) |
| `doc/` | reference manual |

GDS, extraction and sign-off results are built into `build/` and never committed.
