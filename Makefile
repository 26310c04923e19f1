# ----------------------------------------------------------------------------
# Makefile  build, sign-off and tests of mouse-ladder
# ----------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= $(shell $(PYTHON) -c 'from mouse_ladder.flow import cpus; print(cpus.count())')
CONFIGS := signoff/prims.toml signoff/adc5.toml signoff/digital.toml

LATCHES  = $(shell $(PYTHON) -m mouse_ladder list | grep '^latch_')
LADDERS  = $(shell $(PYTHON) -m mouse_ladder list | grep '^ladder_')
GATES    = $(shell $(PYTHON) -m mouse_ladder list --layer cells | grep -v '^dtcomp$$')
PRIMS    = $(shell $(PYTHON) -m mouse_ladder list --layer primitives)

DIGITAL  = build/digital
RESULTS  = $(DIGITAL)/results/sky130hd/digital/base
CELLS    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all deps build prims views digital digital-views leakage signoff balance taps gates test clean

all: deps build digital signoff balance taps gates leakage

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

# Digital block hardened from its RTL, then its views for the converter
digital:
	mkdir -p $(DIGITAL)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/digital/config.mk WORK_HOME=$(CURDIR)/$(DIGITAL) NUM_CORES=$(JOBS) \
		PROJECT=$(CURDIR) > $(DIGITAL)/flow.log 2>&1 || { tail -n 40 $(DIGITAL)/flow.log; exit 1; }
	RESULTS=$(RESULTS) VIEWS=$(DIGITAL)/views CDL=$(CELLS) openroad -exit -no_init digital/views.tcl \
		> $(DIGITAL)/views.log 2>&1 || { tail -n 20 $(DIGITAL)/views.log; exit 1; }

# Committed views of the digital block, renewed after a change of its RTL or flow
digital-views: digital
	mkdir -p views/digital
	cp $(DIGITAL)/views/digital.v $(DIGITAL)/views/digital.cdl $(DIGITAL)/views/digital.lef views/digital/

# PD leakage of the routed digital block from the kit's ff Liberty
leakage:
	$(PYTHON) -m mouse_ladder.measure.leakage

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

# Gate-cell levels, CTL margins, standby and settling, on the netlists that signoff extracts
gates: build
	signoff extract signoff/adc5.toml $(GATES)
	$(PYTHON) -m mouse_ladder.measure.gates --jobs $(JOBS)

test: deps build
	$(PYTHON) -m pytest -q --durations=12 tests

clean:
	rm -rf build
