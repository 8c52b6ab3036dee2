PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/swarm_tally.toml
CELLS ?= $(shell $(PYTHON) -c 'from swarm_tally.cells import NAMES; print(*NAMES)')
CORNERS ?= typ,slow,fast
STORAGE ?= $(shell $(PYTHON) -c 'from swarm_tally.hardening import storage_cells; print(*storage_cells())')
WORKERS ?= $(shell nproc)
STAMP := build/.installed

.PHONY: all install draw views update-views strike-study hardening-figures signoff test clean

all: signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@mkdir -p build && touch $@

install: $(STAMP)

draw: $(STAMP)
	$(PYTHON) -m swarm_tally.draw $(CELLS) --rules rules/sg13g2.csv

views: draw
	$(PYTHON) -m swarm_tally.views $(CELLS) --corners $(CORNERS)
	$(PYTHON) -m swarm_tally.library $(CELLS)

# the only target that writes the committed views
update-views: views
	@mkdir -p lef lib verilog doc/datasheets
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/datasheets/* doc/datasheets/

# the only target that writes doc/strike
strike-study: draw
	$(SIGNOFF) extract $(CONFIG) $(STORAGE)
	@mkdir -p doc/strike
	for cell in $(STORAGE); do \
	  $(PYTHON) -m swarm_tally.strike $$cell --node all --corner $(CORNERS) --workers $(WORKERS) \
	    --report doc/strike/$$cell.rst || exit 1; \
	done

# the only target that writes doc/hardening.csv, from the report of the last signoff run
hardening-figures: $(STAMP)
	$(PYTHON) -m swarm_tally.hardening --values build/signoff/swarm_tally/spec/values.csv --out doc/hardening.csv

signoff: views
	$(SIGNOFF) run $(CONFIG)

test: $(STAMP)
	$(PYTHON) -m pytest -q -n $(WORKERS)

clean:
	rm -rf build
