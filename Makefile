# every view of every drawn cell into build/, then the tests and sign-off
PYTHON ?= python
TIMED = scripts/timed
CONFIG = signoff/treslice.toml
DRAWN = $(shell $(PYTHON) -c "from treslice.build import CELLS; print(*CELLS)")

.PHONY: all views update-views pytest extract lib update-lib kit netlist contacts signoff pending test clean

all: views

views: netlist
	$(TIMED) views $(PYTHON) -m treslice.build --out build $(CELLS)

# the block's netlist from the planner, compared with block/mult8/mult8.v by signoff's rebuilt
netlist:
	$(TIMED) netlist $(PYTHON) -m treslice.tree --width 8 --out build/block/mult8.v

# copies the built LEF, CDL and Verilog to their committed places
update-views: views
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/verilog/*.v verilog/

pytest:
	$(TIMED) pytest $(PYTHON) -m pytest -q tests

extract: views
	$(TIMED) extract signoff extract $(CONFIG) $(DRAWN)

# both corners at once, one ngspice thread each
lib: extract
	$(TIMED) char $(PYTHON) -m treslice.char --out build/lib

update-lib: lib
	cp build/lib/*.lib lib/

signoff: lib
	$(TIMED) signoff $(PYTHON) -m treslice.verdict signoff run $(CONFIG); status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the kit references of versus_kit, mapped again by Yosys and compared with benches/kit/
kit:
	$(TIMED) kit $(PYTHON) benches/kit_compositions.py --check

contacts: views
	$(TIMED) contacts $(PYTHON) -m treslice.contacts build/gds/*.gds

pending:
	@cat signoff/pending

test: pytest kit contacts signoff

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
	$(TIMED) kit-block-report $(PYTHON) -m treslice.block_report --work $(KIT_BLOCK) \
	--title "mult8 from assign p = a * b, built by the stock ORFS flow with the kit's cells alone (block/mult8_kit/config.mk)" \
	--command "make kit-block-report" --out block/mult8_kit/report.txt
