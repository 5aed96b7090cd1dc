PYTHON ?= python3
COSIM := build/cosim/pucon_ctrl_cosim.vvp
WRAPPERS := $(wildcard benches/cosim/*.v)
RTL := $(wildcard rtl/*.sv)

.PHONY: all deps cosim layout rtl-test rtl-lint rtl-synth pytest loop loop-behavioural dco check signoff clean

all: cosim layout

# the drawn dco core, which every bench that lists dco_core simulates as extracted
layout: build/dco_core.gds

build/dco_core.gds: layout/dco_core.py
	$(PYTHON) layout/dco_core.py $@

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
loop: deps
	signoff sim signoff/pucon.toml loop --corner tt

loop-behavioural: cosim
	mkdir -p build/loop_behavioural
	$(PYTHON) benches/loop_behavioural.py

dco:
	signoff sim signoff/pucon.toml dco --corner tt --at temp=-40

# the project's tests, then the whole sign-off
check: deps layout pytest rtl-test rtl-lint rtl-synth
	signoff run signoff/dco_core.toml
	signoff run signoff/pucon.toml

clean:
	rm -rf build
