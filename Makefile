# ----------------------------------------------------------------------------
# Makefile  build, sign-off and tests of mouse-ladder
# ----------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= 4
CONFIGS := signoff/prims.toml signoff/adc5.toml

LATCHES  = $(shell $(PYTHON) -m mouse_ladder list | grep '^latch_')
LADDERS  = $(shell $(PYTHON) -m mouse_ladder list | grep '^ladder_')
PRIMS    = $(shell $(PYTHON) -m mouse_ladder list --layer primitives)

.PHONY: all deps build prims views signoff balance taps test clean

all: deps build signoff balance taps

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build:
	$(PYTHON) -m mouse_ladder build --jobs $(JOBS)
	$(PYTHON) -m mouse_ladder benches

# Primitive instances alone, for the faults of prims that the cells cannot be drawn with
prims:
	$(PYTHON) -m mouse_ladder build $(PRIMS) --jobs $(JOBS)
	$(PYTHON) -m mouse_ladder benches

# Committed schematic views and bench decks, renewed after a generator change
views: build
	mkdir -p xschem benches
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/benches/*.sp benches/

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Latch drain capacitance, on the netlists that signoff extracts
balance: build
	signoff extract signoff/prims.toml $(LATCHES)
	$(PYTHON) -m mouse_ladder balance $(LATCHES)

# Ladder tap ratio and current, on the netlists that signoff extracts
taps: build
	signoff extract signoff/prims.toml $(LADDERS)
	$(PYTHON) -m mouse_ladder taps $(LADDERS)

test: deps build
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
