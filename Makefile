# every view of every drawn cell into build/, then the tests and sign-off
PYTHON ?= python
TIMED = scripts/timed
CONFIG = signoff/treslice.toml
DRAWN = $(shell $(PYTHON) -c "from treslice.build import CELLS; print(*CELLS)")

.PHONY: all views update-views pytest extract contacts signoff pending test clean

all: views

views:
	$(TIMED) views $(PYTHON) -m treslice.build --out build $(CELLS)

# copies the built LEF, CDL and Verilog to their committed places
update-views: views
	cp build/lef/*.lef lef/
	cp build/cdl/*.cdl cdl/
	cp build/verilog/*.v verilog/

pytest:
	$(TIMED) pytest $(PYTHON) -m pytest -q tests

extract: views
	$(TIMED) extract signoff extract $(CONFIG) $(DRAWN)

signoff: extract
	$(TIMED) signoff $(PYTHON) -m treslice.verdict signoff run $(CONFIG); status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

contacts: views
	$(TIMED) contacts $(PYTHON) -m treslice.contacts build/gds/*.gds

pending:
	@cat signoff/pending

test: pytest contacts signoff

clean:
	rm -rf build
