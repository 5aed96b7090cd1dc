PYTHON ?= python3
COSIM := build/cosim/pucon_ctrl_cosim.vvp
WRAPPERS := $(wildcard benches/cosim/*.v)
RTL := $(wildcard rtl/*.sv)

.PHONY: all deps cosim layout rtl-test rtl-lint rtl-synth pytest loop loop-behavioural dco check clean

all: cosim layout views

# the drawn dco core, which every bench that lists dco_core simulates as extracted
layout: build/dco_core.gds

build/dco_core.gds: layout/dco_core.py
	$(PYTHON) layout/dco_core.py $@

# views for the SoC in build/views, each checked before it takes its name
VIEWS := build/views
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: views
views: deps $(VIEWS)/pucon_ctrl.sdc $(VIEWS)/pucon_analog.spice $(VIEWS)/pucon_ctrl.sv $(VIEWS)/dco_core.lef

$(VIEWS)/pucon_ctrl.sdc: flow/pucon_ctrl.sdc
	mkdir -p $(dir $@)
	cp $< $@

$(VIEWS)/pucon_analog.spice: $(wildcard spice/*.spice) layout/views.py
	$(PYTHON) layout/views.py spice $@

$(VIEWS)/pucon_ctrl.sv: $(RTL) layout/views.py
	$(PYTHON) layout/views.py sv $@

build/abstract/dco_core_pins.tcl: build/dco_core.gds spice/dco_core.spice layout/views.py
	$(PYTHON) layout/views.py pins $< $@

$(VIEWS)/dco_core.lef: build/dco_core.gds build/abstract/dco_core_pins.tcl layout/dco_core_lef.tcl layout/views.py
	test -f $(MAGICRC)
	rm -f build/abstract/dco_core.lef
	GDS=$< PINS=build/abstract/dco_core_pins.tcl LEF=build/abstract/dco_core.lef \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/dco_core_lef.tcl </dev/null >build/abstract/magic.log 2>&1 \
	  || { cat build/abstract/magic.log; exit 1; }
	$(PYTHON) layout/views.py lef $< build/abstract/dco_core.lef
	mkdir -p $(dir $@)
	cp build/abstract/dco_core.lef $@

# logic for ngspice's d_cosim, default presets; the loop bench builds its own with the corner's presets
cosim: $(COSIM)

$(COSIM): $(RTL) $(WRAPPERS)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s pucon_ctrl_cosim $(RTL) $(WRAPPERS)

rtl-test:
	mkdir -p build/tb
	iverilog -g2012 -o build/tb/tb_pucon_ctrl.vvp -s tb_pucon_ctrl $(RTL) tb/tb_pucon_ctrl.sv
	cd build/tb && vvp -n tb_pucon_ctrl.vvp
	iverilog -g2012 -o build/tb/tb_pucon_ctrl_reset.vvp -s tb_pucon_ctrl_reset $(RTL) tb/tb_pucon_ctrl_reset.sv
	cd build/tb && vvp -n tb_pucon_ctrl_reset.vvp | tee reset.log
	grep -qx 'reset_unknowns = 0' build/tb/reset.log

rtl-lint:
	verilator --lint-only -Wall --top-module pucon_ctrl $(RTL)

rtl-synth:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -p "read_slang $(RTL); synth -top pucon_ctrl; check -assert; stat" > /dev/null

pytest: deps
	$(PYTHON) -m pytest -q tests

# python packages that the benches, the model and the tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# the closed loop at the typical corner
loop: deps layout
	signoff sim signoff/pucon.toml loop --corner tt

loop-behavioural: cosim
	mkdir -p build/loop_behavioural
	$(PYTHON) benches/loop_behavioural.py

# the logic bench's temperature ramp alone, both ways at the specified rate
.PHONY: logic-ramp
logic-ramp: deps
	SIGNOFF_DIR=build/logic_ramp $(PYTHON) benches/logic.py --case temperature_ramp

dco: deps layout
	signoff sim signoff/pucon.toml dco --corner tt --at temp=-40

# the logic through the kit's stock OpenROAD flow, run in build/flow
.PHONY: flow
flow: export FLOW_HOME ?= /opt/orfs/flow
flow: deps
	$(PYTHON) flow/run.py

# The project's tests and the whole sign-off, side by side. signoff's -j counts bench runs, not
# threads, and follows the cores that this process may use (nproc follows taskset), so that each
# run gets about a core and takes about its time alone, rather than stretching towards its own
# time-out on a machine with two cores. The sign-off runs without this make's flags and
# jobserver, which its own makes must not take.
SIGNOFF_JOBS ?= $(shell nproc)
UNMAKE := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES

.PHONY: tests signoff-dco-core signoff-pucon
check: deps layout views
	$(MAKE) --no-print-directory -j3 --output-sync=target tests signoff-dco-core signoff-pucon

tests: pytest rtl-test rtl-lint rtl-synth

signoff-dco-core: deps layout
	$(UNMAKE) signoff run -j $(SIGNOFF_JOBS) signoff/dco_core.toml

signoff-pucon: deps layout
	$(UNMAKE) signoff run -j $(SIGNOFF_JOBS) signoff/pucon.toml

clean:
	rm -rf build
