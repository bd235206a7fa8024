# lovdropreg build
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build

LEAVES := ref_ladder sa_comparator gate_driver switch_unit discharge
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists clean test setup main
all: netlists cosim synth layout extract stimulus

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo so that parallel runs do not collide
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

clean:
	rm -rf $(BUILD)

# Drawn cells: the switch array and the gate driver
# Each GDS is redrawn on every call, because it takes a second and a stale one would hide a script change.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := switch_array gate_driver

.PHONY: layout layout-plot
layout:
	@mkdir -p $(BUILD)/layout
	@for cell in $(DRAWN); do \
		rm -f $(BUILD)/layout/$$cell.gds; \
		echo "magic layout/$$cell.tcl"; \
		LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl \
			< /dev/null > $(BUILD)/layout/$$cell.log 2>&1; \
		test -s $(BUILD)/layout/$$cell.gds || { tail $(BUILD)/layout/$$cell.log; exit 1; }; \
	done

# Simulation netlist of the array: Magic's flat extraction (layout/extraction.toml), less shorted
# dummies and couplings under 0.1 fF (design note on the lean extraction). The gate driver needs
# no such netlist: every configuration simulates signoff's own extraction of it.
.PHONY: extract
extract: layout netlists
	signoff extract layout/extraction.toml switch_array
	python3 scripts/lean_extraction.py $(BUILD)/extracted/switch_array.spice $(BUILD)/extracted/switch_array.lean.spice

# Clock and test code of the dnl bench
.PHONY: stimulus
stimulus: $(BUILD)/stimulus/dnl_stimulus.inc
$(BUILD)/stimulus/dnl_stimulus.inc: scripts/dnl_stimulus.py
	python3 $< $@

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py $(BUILD)/layout/switch_array.gds doc/plots/switch_array_layout.png
	$${PYTHON_EXE:-python3} layout/plot_layout.py $(BUILD)/layout/gate_driver.gds doc/plots/gate_driver_layout.png --size 300

# Controller
CTRL_RTL := rtl/ldo_ctrl.sv
CTRL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: cosim synth synth-timing lint test-rtl test-gates test-scripts falling-load

cosim: $(BUILD)/cosim/ldo_ctrl_cosim.so

# vlnggen names its library after a source ending in .v, so with .sv sources it writes ".so" and we rename it
$(BUILD)/cosim/ldo_ctrl_cosim.so: rtl/ldo_ctrl_cosim.sv $(CTRL_RTL)
	rm -rf $(@D)/_obj_dir $(@D)/.so
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module ldo_ctrl_cosim $(abspath rtl/ldo_ctrl_cosim.sv) $(abspath $(CTRL_RTL))
	mv $(@D)/.so $@

synth: $(BUILD)/synth/ldo_ctrl.v $(BUILD)/synth/ldo_ctrl.spice

$(BUILD)/synth/ldo_ctrl.json: $(CTRL_RTL) scripts/synth_ldo_ctrl.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp TERM=dumb yosys -q -l $(@D)/yosys.log -c scripts/synth_ldo_ctrl.tcl

$(BUILD)/synth/ldo_ctrl.v: $(BUILD)/synth/ldo_ctrl.json

$(BUILD)/synth/ldo_ctrl.spice: $(BUILD)/synth/ldo_ctrl.json scripts/yosys_to_spice.py
	python3 scripts/yosys_to_spice.py $< $(CTRL_CELLS)/spice/sky130_fd_sc_hd.spice $@

synth-timing: $(BUILD)/synth/ldo_ctrl.v
	sta -no_init -exit scripts/sta_ldo_ctrl.tcl | tee $(BUILD)/synth/sta.log

lint:
	verilator --lint-only -Wall $(CTRL_RTL)
	verilator --lint-only -Wall --top-module ldo_ctrl_cosim rtl/ldo_ctrl_cosim.sv $(CTRL_RTL)

test-rtl:
	mkdir -p $(BUILD)/sim
	$(IVERILOG) -o $(BUILD)/sim/ldo_ctrl_tb.vvp tests/ldo_ctrl_tb.sv $(CTRL_RTL)
	vvp -n $(BUILD)/sim/ldo_ctrl_tb.vvp
	$(IVERILOG) -o $(BUILD)/sim/ldo_ctrl_loop_tb.vvp tests/ldo_ctrl_loop_tb.sv $(CTRL_RTL)
	vvp -n $(BUILD)/sim/ldo_ctrl_loop_tb.vvp

# Falling-load case of the controller in its behavioural plant, one figure for the sign-off
falling-load:
	@mkdir -p $(BUILD)/sim
	@$(IVERILOG) -o $(BUILD)/sim/ldo_ctrl_loop_tb.vvp tests/ldo_ctrl_loop_tb.sv $(CTRL_RTL)
	@vvp -n $(BUILD)/sim/ldo_ctrl_loop_tb.vvp

test-gates: $(BUILD)/synth/ldo_ctrl.v
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(BUILD)/sim/ldo_ctrl_gates_tb.vvp \
		tests/ldo_ctrl_tb.sv $< $(CTRL_CELLS)/verilog/primitives.v $(CTRL_CELLS)/verilog/sky130_fd_sc_hd.v
	vvp -n $(BUILD)/sim/ldo_ctrl_gates_tb.vvp

test-scripts:
	python3 -m pytest -q -p no:cacheprovider tests

# Python packages and the xschem folder that a fresh machine lacks
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

# Everything that runs without the sign-off
test: setup
	$(MAKE) all
	$(MAKE) lint test-rtl test-gates test-scripts

# Corner crossings outside CI, one run folder per bench and crossing (make -j 3 crossings)
CROSSINGS := slow_hot fast_hot_low fast_cold slow_passives_low fast_passives_high
CROSSING_BENCHES := step dc array offset comparator_delay kick
CROSSING_LOGS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),$(BUILD)/crossings/$(b).$(c).log))

.PHONY: crossings crossing-runs long-dc
crossings: setup
	$(MAKE) all
	$(MAKE) crossing-runs

crossing-runs: $(CROSSING_LOGS)

# signoff empties its --out folder, so the log is kept beside it
$(BUILD)/crossings/%.log:
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		-j 1 --out $(BUILD)/crossings/$* > $@.part
	mv $@.part $@

# The dc window checked against 30 us runs at the three sign-off corners
long-dc: setup
	$(MAKE) all
	@mkdir -p $(BUILD)/crossings
	signoff sim signoff/lovdropreg.toml dc --samples 0 --at tdc=30u -j 3 --out $(BUILD)/crossings/long_dc \
		> $(BUILD)/crossings/long_dc.log

# Start-up, the 2 mA step and the release at tt, with plots of VOUT and the code
PLOTS := doc/plots
MAIN_RUN := $(BUILD)/main
main: setup
	$(MAKE) all
	signoff sim signoff/lovdropreg.toml startup --corner tt --out $(MAIN_RUN)/startup
	signoff sim signoff/lovdropreg.toml step --corner tt --out $(MAIN_RUN)/step
	$(MAKE) run-plots STARTUP_DATA=$(MAIN_RUN)/startup/spec/startup/tt/startup.txt \
		STEP_DATA=$(MAIN_RUN)/step/spec/step/tt/step.txt

# Start-up, step and release plots of the transistor runs in STARTUP_DATA and STEP_DATA
.PHONY: run-plots
run-plots:
	python3 scripts/plot_run.py $(STARTUP_DATA) $(PLOTS)/startup_tt.png \
		--title "Start-up from 0 V at 20 uA, tt, extracted array" > /dev/null
	python3 scripts/plot_run.py $(STEP_DATA) $(PLOTS)/step_tt.png --window 2.5e-6 12e-6 \
		--title "Load step from 20 uA to 2 mA, tt, extracted array" --zoom 2.9e-6 10e-6 > /dev/null
	python3 scripts/plot_run.py $(STEP_DATA) $(PLOTS)/release_tt.png --window 11.5e-6 18e-6 \
		--title "Load release from 2 mA to 20 uA, tt, extracted array" --zoom 11.9e-6 15e-6 > /dev/null

# Parts of the build written in their own files
include $(wildcard mk/*.mk)

# The datasheet's curves: the model's start-up record, and the start-up, step, release and DNL
# of a sign-off run in SIGNOFF_RUN
SIGNOFF_RUN ?= $(BUILD)/signoff
.PHONY: datasheet-plots
datasheet-plots: model-trace
	python3 scripts/plot_model.py $(BUILD)/model/record_trace.txt $(PLOTS)/model_startup_record.png --stop 60 \
		--title "Start-up at 20 uA, model, typical set"
	$(MAKE) run-plots STARTUP_DATA=$(SIGNOFF_RUN)/lovdropreg/spec/startup/tt/startup.txt \
		STEP_DATA=$(SIGNOFF_RUN)/lovdropreg/spec/step/tt/step.txt
	python3 scripts/plot_dnl.py $(foreach c,tt slow_cold fast_hot,$(c)=$(SIGNOFF_RUN)/switch_array/spec/dnl/$(c)_vdd_1.1/array_current.txt) \
		$(PLOTS)/array_dnl.png --title "Code currents and DNL at VIN 1.1 V, extracted array, nominal"
