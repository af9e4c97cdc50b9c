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
