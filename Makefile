PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/swarm_tally.toml
CELLS ?= $(shell $(PYTHON) -c 'from swarm_tally.cells import NAMES; print(*NAMES)')
STAMP := build/.installed

.PHONY: all install draw views update-views signoff test clean

all: signoff

$(STAMP): pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@mkdir -p build && touch $@

install: $(STAMP)

draw: $(STAMP)
	$(PYTHON) -m swarm_tally.draw $(CELLS) --rules rules/sg13g2.csv

views: draw
	$(PYTHON) -m swarm_tally.views $(CELLS)
	@mkdir -p build/lef
	for cell in $(CELLS); do cp build/views/$$cell/$$cell.lef build/lef/; done

# the only target that writes the committed views
update-views: views
	@mkdir -p lef
	cp build/lef/*.lef lef/

signoff: views
	$(SIGNOFF) run $(CONFIG)

test: $(STAMP)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
