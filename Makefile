# Thrim: build, test and sign off
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk

.PHONY: all generated gmid ladder reset-view layout layout-plot headroom yield test stress rules crossings extract run logic flow ctl-netlist logic-netlist cosim signoff signoff-core pending check clean

all: generated

# Generated sources: the ladder netlist, the trim logic's reset view, and the gm/ID tables that
# sized the devices
generated: ladder reset-view

ladder:
	$(PYTHON) design/ladder/ladder.py

# The cells of the routed trim logic that act while it is held in reset (spice/thrim_ctl_reset.spice)
reset-view:
	$(PYTHON) flow/reset_view.py

gmid:
	$(PYTHON) design/gmid/gmid.py

# The drawn core, written to build/layout/thrim_core.gds (never committed)
layout:
	$(PYTHON_EXE) layout/thrim_core.py

# Picture of the drawn core, doc/thrim_core_layout.png (committed with its script)
layout-plot: layout
	klayout -zz -r layout/plot.py

# Vds - Vdsat of the amplifier's devices at the four corners and three loads, on the schematic
headroom:
	$(SIGNOFF) sim design/amplifier/headroom.toml headroom --schematic --corner tt,slow_cold,fast_hot,fast_hot_1v8 --at iload=1e-4,1e-3,1e-2 -j 2

# Outside CI: trim yield of the model over 1000 drawn parts at typical, with its own mismatch
# samples of the blocks; writes doc/yield.md
yield: layout
	$(SIGNOFF) sim design/model/yield.toml yield --corner tt -j 1

test:
	$(PYTHON) -m pytest -q tests

stress:
	$(PYTHON) tools/stress.py

# Outside CI: the short benches at the crossings of process, passives, temperature and VIN,
# and the slow VIN ramps; writes doc/crossings.md
crossings: extract
	$(PYTHON) tools/crossings.py -j 3

# The drawn core's extracted netlist, build/extracted/thrim_core.spice, for runs outside sign-off
extract: layout
	$(SIGNOFF) extract signoff/thrim_core.toml thrim_core

# Own measurement of LU.b and the wide-metal spacing rules on the drawn core
rules: layout
	$(PYTHON) tools/rules.py build/layout/thrim_core.gds --cell thrim_core

# The main job: the regulator powers the clocked logic at typical
run: layout
	$(SIGNOFF) sim signoff/thrim.toml run --corner tt

# Trim logic: the RTL testbench and reset test, the OpenROAD flow into build/flow with its
# routed timing, and the SPICE netlist of the routed cells (spice/thrim_ctl.spice, committed)
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) flow/run.py

ctl-netlist: flow
	$(PYTHON) flow/spice_netlist.py

# The same testbenches on the routed netlist with the kit's cell models
logic-netlist: flow
	$(PYTHON) benches/logic.py --netlist build/flow/results/ihp-sg13g2/thrim_ctl/base/6_final.v

# The trim logic's RTL as an Icarus image for d_cosim in the views bench, build/cosim/thrim_ctl.vvp.
# The timescale file goes first: without one the image runs in 1 s ticks and its outputs never move.
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -s thrim_ctl_cosim -o build/cosim/thrim_ctl.vvp benches/cosim_timescale.v \
		$(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v rtl/thrim_ctl.sv benches/thrim_ctl_cosim.sv

signoff: layout cosim
	$(SIGNOFF) run signoff/thrim.toml

signoff-core: layout
	$(SIGNOFF) run signoff/thrim_core.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# What CI runs: rebuild, compare the generated files, test, own checks, sign-off, open items.
# The regulator's sign-off is the longest part, so the tests, the own checks and the core's
# sign-off run beside it; each one's output is printed whole when it ends.
check: generated layout cosim
	git diff --exit-code -- spice/thrim_ladder.spice spice/thrim_ctl_reset.spice
	$(MAKE) -j 5 --output-sync=target signoff test rules stress signoff-core
	$(MAKE) pending

clean:
	rm -rf build
