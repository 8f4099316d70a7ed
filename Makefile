# Thrim: build, test and sign off
PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all generated gmid ladder test stress crossings run signoff pending check clean

all: generated

# Generated sources: the ladder netlist, and the gm/ID tables that sized the devices
generated: ladder

ladder:
	$(PYTHON) design/ladder/ladder.py

gmid:
	$(PYTHON) design/gmid/gmid.py

test:
	$(PYTHON) -m pytest -q tests

stress:
	$(PYTHON) tools/stress.py

# Outside CI: the short benches at the crossings of process, passives, temperature and VIN,
# and the slow VIN ramps; writes doc/crossings.md
crossings:
	$(PYTHON) tools/crossings.py -j 2

# The main job: the regulator powers the clocked logic at typical
run:
	$(SIGNOFF) sim signoff/thrim.toml run --corner tt

signoff:
	$(SIGNOFF) run signoff/thrim.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# What CI runs: rebuild, compare the generated files, test, own checks, sign-off, open items
check: generated
	git diff --exit-code -- spice/thrim_ladder.spice
	$(MAKE) test
	$(MAKE) stress
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build
