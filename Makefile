# every view of every drawn cell into build/, then the tests and sign-off
PYTHON ?= python
TIMED = scripts/timed
CONFIG = signoff/treslice.toml
DRAWN = $(shell $(PYTHON) -c "from treslice.build import CELLS; print(*CELLS)")
# the cores that this make may use (taskset narrows them); characterisation takes two beside pytest
CORES := $(shell nproc)
TEST_WORKERS ?= $(shell echo $$(( $(CORES) > 3 ? $(CORES) - 2 : 1 )))

.PHONY: all views update-views pytest extract lib update-lib loads kit netlist contacts band block block-flow update-block-report signoff pending test checks clean

all: views

views: netlist
	$(TIMED) views $(PYTHON) -m treslice.build --out build $(CELLS)

# the block's counters are the drawn ones; the spare group holds one of each drawn arithmetic cell
BLOCK_COUNTERS = c53,c43,fa,ha
BLOCK_SPARES = xor2_1,ha_1,fa_1
# another counter set builds in a work area of its own, e.g. BLOCK_COUNTERS=fa,ha BLOCK_WORK=build/block_faha
BLOCK_WORK = $(CURDIR)/build/block
BLOCK_NETLIST = $(BLOCK_WORK)/mult8.v
BLOCK_RESULTS = $(BLOCK_WORK)/results/ihp-sg13g2/mult8/base

# the block's netlist from the planner, compared with block/mult8/mult8.v by signoff's rebuilt
netlist:
	$(TIMED) netlist $(PYTHON) -m treslice.tree --width 8 --counters $(BLOCK_COUNTERS) --buffer sg13g2_buf_4 \
		--spares $(BLOCK_SPARES) --out $(BLOCK_NETLIST)

# copies the built LEF, CDL and Verilog to their committed places
update-views: views
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/verilog/*.v verilog/

# the tests take their built cells from the views step, so that no cell is built twice in one run
pytest: views
	TRESLICE_BUILT=$(CURDIR)/build $(TIMED) pytest $(PYTHON) -m pytest -q -p xdist -n $(TEST_WORKERS) tests

extract: views
	$(TIMED) extract signoff extract $(CONFIG) $(DRAWN)

# both corners at once, one ngspice thread each
lib: extract
	$(TIMED) char $(PYTHON) -m treslice.char --out build/lib

update-lib: lib
	cp build/lib/*.lib lib/

# the X2 arcs of c43_1 and c53_1 with X3 and X2 loaded unequally, against the built Liberty
loads: lib
	$(TIMED) loads $(PYTHON) benches/output_loads.py --lib build/lib --extracted build/extracted

signoff: lib block
	$(TIMED) signoff $(PYTHON) -m treslice.verdict signoff run $(CONFIG); status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the kit references of versus_kit, mapped again by Yosys and compared with benches/kit/
kit:
	$(TIMED) kit $(PYTHON) benches/kit_compositions.py --check

contacts: views
	$(TIMED) contacts $(PYTHON) -m treslice.contacts build/gds/*.gds

# every Metal2 shape of every built cell inside the template's band
band: views
	$(TIMED) band $(PYTHON) -m treslice.band build/gds/*.gds

# ORFS from $$FLOW_HOME on two threads, all work in BLOCK_WORK
block-flow: lib
	@test -d "$(FLOW_HOME)/platforms/ihp-sg13g2" || { echo "FLOW_HOME does not hold ORFS with ihp-sg13g2" >&2; exit 1; }
	rm -rf $(BLOCK_WORK)/objects $(BLOCK_WORK)/results $(BLOCK_WORK)/logs $(BLOCK_WORK)/reports
	start=$$(date +%s); TMPDIR=/tmp $(MAKE) -j1 -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/mult8/config.mk \
		TRESLICE_ROOT=$(CURDIR) WORK_HOME=$(abspath $(BLOCK_WORK)) BLOCK_NETLIST=$(abspath $(BLOCK_NETLIST)) \
		NUM_CORES=2 finish; status=$$?; \
	echo "[time] block-flow: $$(( $$(date +%s) - start )) s (exit $$status)" | tee $(BLOCK_WORK)/run_time.txt; \
	exit $$status

# the routed block against the plan, at gate level, and its ties
block: block-flow
	$(TIMED) census $(PYTHON) -m treslice.census --plan $(BLOCK_NETLIST) --netlist $(BLOCK_RESULTS)/6_final.v \
		--def $(BLOCK_RESULTS)/6_final.def
	$(TIMED) gatesim $(PYTHON) -m treslice.gatesim $(BLOCK_RESULTS)/6_final.v --top mult8 --width 8
	$(TIMED) wrong-product $(PYTHON) tests/block/wrong_product.py $(BLOCK_RESULTS)/6_final.v
	$(TIMED) ties $(PYTHON) -m treslice.ties $(BLOCK_RESULTS)/6_final.gds --top mult8
	$(TIMED) block-report $(PYTHON) -m treslice.block_report --work $(BLOCK_WORK) \
		--extra-typ build/lib/treslice_typ_1p20V_25C.lib --extra-slow build/lib/treslice_slow_1p08V_125C.lib \
		--title "mult8 from the planner's netlist (block/mult8/config.mk), placed and routed by ORFS with the library's cells" \
		--command "make block" --out $(BLOCK_WORK)/report.txt
	cat $(BLOCK_WORK)/report.txt

# copies the last block report to its committed place
update-block-report:
	cp build/block/report.txt block/mult8/report.txt

pending:
	@cat signoff/pending

# steps that do not wait for each other run side by side, pytest beside extraction and characterisation;
# each step's output is printed whole when it ends
test:
	$(MAKE) -j$(CORES) --output-sync=target checks

checks: pytest kit contacts band loads signoff

clean:
	rm -rf build

# the same product from a * b on the kit's cells alone, through the stock flow, run once and recorded
KIT_BLOCK = $(CURDIR)/build/kit_block
KIT_FLOW = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/mult8_kit/config.mk \
	WORK_HOME=$(KIT_BLOCK) TRESLICE_ROOT=$(CURDIR) NUM_CORES=2

.PHONY: kit-block kit-block-report

# starts from an empty work area, so the recorded times cover every stage
kit-block:
	rm -rf $(KIT_BLOCK)
	mkdir -p $(KIT_BLOCK)
	start=$$(date +%s); TMPDIR=/tmp $(KIT_FLOW) finish; status=$$?; \
	echo "[time] kit-block: $$(( $$(date +%s) - start )) s (exit $$status)" | tee $(KIT_BLOCK)/run_time.txt; \
	exit $$status

kit-block-report:
	$(TIMED) kit-block-report $(PYTHON) -m treslice.block_report --work $(KIT_BLOCK) --no-tree \
	--title "mult8 from assign p = a * b, built by the stock ORFS flow with the kit's cells alone (block/mult8_kit/config.mk)" \
	--command "make kit-block-report" --out block/mult8_kit/report.txt
