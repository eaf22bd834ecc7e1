# meridian-trim

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv
MODEL_DIR := build/model
MODELS := $(patsubst model/%.va,$(MODEL_DIR)/%.osdi,$(wildcard model/*.va))

CONFIG := signoff/meridian_trim.toml
# extra options of signoff sim, for example SIM_FLAGS="-j 4" to use four cores
SIM_FLAGS ?=

# Python environment of the scripts, tests and plots
# It comes first on every recipe's PATH, so the sign-off's post scripts and
# command benches run in it too.
VENV := build/venv
VENV_PACKAGES := numpy matplotlib pytest
export PATH := $(ROOT)/$(VENV)/bin:$(PATH)

.PHONY: all venv cosim model test signoff power-up-plot plots layout crossings yield clean

all: cosim model

cosim: $(COSIM_DIR)/cal_ctrl_cosim.so

# install the Python packages into build/venv
venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check $(VENV_PACKAGES)
	touch $@

# compile the Verilog-A model
model: $(MODELS)

$(MODEL_DIR)/%.osdi: model/%.va
	mkdir -p $(MODEL_DIR)
	openvaf $< -o $@ > $@.log 2>&1 || { cat $@.log; exit 1; }

# run the project's own tests
test: venv cosim
	python3 -m pytest -q tests

# run the sign-off, every check at every corner
signoff: venv cosim model layout
	signoff run $(CONFIG)

# run the power-up bench at typical on the drawn core and plot it
power-up-plot: venv cosim layout
	signoff sim $(CONFIG) $(SIM_FLAGS) power_up --corner tt --out build/signoff/power_up_plot
	python3 scripts/plot_power_up.py build/signoff/power_up_plot doc/power_up_tt.png

# run the load step, loop and trim transfer benches on the extracted core and plot them for
# the datasheet
plots: venv cosim layout
	signoff sim $(CONFIG) $(SIM_FLAGS) load_step --corner tt
	python3 doc/plot_load_step.py build doc/load_step_tt.png
	signoff sim $(CONFIG) $(SIM_FLAGS) loop --corner ff_hot
	python3 doc/plot_loop_gain.py build doc/loop_gain_ff_hot.png
	signoff sim $(CONFIG) $(SIM_FLAGS) trim_transfer --corner tt
	python3 doc/plot_trim_transfer.py build doc/trim_transfer_tt.png

# run the shortest bench of each block at the corner crossings, outside CI
crossings: venv cosim layout
	python3 scripts/crossings.py benches/crossings.toml build/crossings

# run the calibration yield record on the model, outside CI, from the offset and divider
# samples of the last sign-off run
yield: venv cosim model
	python3 scripts/yield.py build/signoff/meridian_trim/spec build/yield --samples 3334

# draw the amplifier core, and gather its four blocks into the schematic that LVS reads
# Magic leaves the rhigh implant layers out of its GDS, so a script adds them.
layout:
	mkdir -p build/layout
	rm -f build/layout/ea_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/ea_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -f build/layout/ea_core.gds || { cat build/layout/magic.log; echo "Magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) layout/rhigh_marks.py build/layout/ea_core.gds
	cat ip/ea_core.spice ip/ota.spice ip/trim_dac.spice ip/cal_switch.spice \
		> build/layout/ea_core_schematic.spice

# build the d_cosim library
# vlnggen names its output after the first argument that ends in .v, and
# exits with status 0 even when Verilator fails. With .sv sources it writes
# .so and _obj_dir, so the build runs in a fresh folder and the library is
# checked for and renamed. --x-initial-edge lets a reset that is already low
# at time zero act on the first evaluation.
$(COSIM_DIR)/cal_ctrl_cosim.so: $(COSIM_SOURCES) $(VLNGGEN)
	rm -rf $(COSIM_DIR)/vlnggen
	mkdir -p $(COSIM_DIR)/vlnggen
	cd $(COSIM_DIR)/vlnggen && ngspice $(VLNGGEN) -- --top-module cal_ctrl_cosim \
		--x-initial-edge $(addprefix $(ROOT)/,$(COSIM_SOURCES)) \
		< /dev/null > build.log 2>&1
	@test -f $(COSIM_DIR)/vlnggen/.so || { cat $(COSIM_DIR)/vlnggen/build.log; \
		echo "vlnggen wrote no library"; exit 1; }
	mv $(COSIM_DIR)/vlnggen/.so $@

clean:
	rm -rf build/cosim build/model build/venv
