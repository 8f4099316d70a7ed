# Thrim: build, test and sign off
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff

.PHONY: all generated gmid ladder layout layout-plot test stress run signoff signoff-core pending check clean

all: generated

# Generated sources: the ladder netlist, and the gm/ID tables that sized the devices
generated: ladder

ladder:
	$(PYTHON) design/ladder/ladder.py

gmid:
	$(PYTHON) design/gmid/gmid.py

# The drawn core, written to build/layout/thrim_core.gds (never committed)
layout:
	$(PYTHON_EXE) layout/thrim_core.py

# Picture of the drawn core, doc/thrim_core_layout.png (committed with its script)
layout-plot: layout
	klayout -zz -r layout/plot.py

test:
	$(PYTHON) -m pytest -q tests

stress:
	$(PYTHON) tools/stress.py

# The main job: the regulator powers the clocked logic at typical
run:
	$(SIGNOFF) sim signoff/thrim.toml run --corner tt

signoff: layout
	$(SIGNOFF) run signoff/thrim.toml

signoff-core: layout
	$(SIGNOFF) run signoff/thrim_core.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# What CI runs: rebuild, compare the generated files, test, own checks, sign-off, open items
check: generated layout
	git diff --exit-code -- spice/thrim_ladder.spice
	$(MAKE) test
	$(MAKE) stress
	$(MAKE) signoff-core
	$(MAKE) signoff
	$(MAKE) pending

clean:
	rm -rf build
