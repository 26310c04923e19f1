# ----------------------------------------------------------------------------
# Makefile  build, sign-off and tests of mouse-ladder
# ----------------------------------------------------------------------------

PYTHON  ?= python3
JOBS    ?= 4
CONFIGS := signoff/prims.toml

.PHONY: all deps build views signoff test clean

all: deps build signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build:
	$(PYTHON) -m mouse_ladder build --jobs $(JOBS)

# Committed schematic views, renewed after a generator change
views: build
	mkdir -p xschem
	cp build/xschem/*.sch build/xschem/*.sym xschem/

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
