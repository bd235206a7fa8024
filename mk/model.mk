# Real-number model and its sign-off bench

MODEL_SOURCES := model/ldo_model.sv model/ldo_plant.sv $(CTRL_RTL)
MODEL_KIT_CELLS := sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__buf_1
MODEL_CASES := step startup record

.PHONY: model-bench model-typical model-trace

# Block runs at the sign-off's corner, their parameter file, then the model's three runs.
# Only the figures reach stdout, and every log stays in $SIGNOFF_DIR.
model-bench:
	@test -n "$$SIGNOFF_DIR" -a -n "$$SIGNOFF_HEADER" -a -n "$$SIGNOFF_NETLIST" -a -n "$$SIGNOFF_VDD" \
		-a -n "$$SIGNOFF_FCLK" || { echo "model-bench: run it through signoff" >&2; exit 1; }
	@python3 scripts/model_kit_cells.py $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
		$$SIGNOFF_DIR/kit_cells.spice $(MODEL_KIT_CELLS)
	@status=0; \
	(cd $$SIGNOFF_DIR && ngspice -b $(abspath benches/model/comparators.sp) > comparators.log 2>&1) & comparators=$$!; \
	(cd $$SIGNOFF_DIR && ngspice -b $(abspath benches/model/array.sp) > array.log 2>&1) || status=1; \
	(cd $$SIGNOFF_DIR && ngspice -b $(abspath benches/model/discharge.sp) > discharge.log 2>&1) || status=1; \
	wait $$comparators || status=1; \
	if [ $$status -ne 0 ]; then echo "model-bench: a block run failed, see $$SIGNOFF_DIR" >&2; exit 1; fi
	@python3 scripts/model_params.py $$SIGNOFF_DIR $$SIGNOFF_DIR/params.txt \
		--vin $$SIGNOFF_VDD --fclk $$SIGNOFF_FCLK 2> $$SIGNOFF_DIR/params.log \
		|| { cat $$SIGNOFF_DIR/params.log >&2; exit 1; }
	@$(IVERILOG) -o $$SIGNOFF_DIR/model_tb.vvp benches/model/model_tb.sv $(MODEL_SOURCES)
	@for run in $(MODEL_CASES); do \
		vvp -n $$SIGNOFF_DIR/model_tb.vvp +case=$$run +params=$$SIGNOFF_DIR/params.txt \
			> $$SIGNOFF_DIR/model_$$run.log 2>&1 || { cat $$SIGNOFF_DIR/model_$$run.log >&2; exit 1; }; \
		grep -E '^(undershoot_mv|settling_us|release_overshoot_mv|release_settling_us|startup_us|overshoot_mv|band_us|record_peak_mv) = -?[0-9]+\.[0-9]+$$' $$SIGNOFF_DIR/model_$$run.log \
			|| { echo "model-bench: no figure in model_$$run.log" >&2; exit 1; }; \
	done

# Start-up record on the typical set, traced for the datasheet's plot
model-trace:
	@mkdir -p $(BUILD)/model
	@$(IVERILOG) -o $(BUILD)/model/model_tb.vvp benches/model/model_tb.sv $(MODEL_SOURCES)
	@vvp -n $(BUILD)/model/model_tb.vvp +case=record +trace=$(BUILD)/model/record_trace.txt

# The three runs on the plant's built-in typical set, without block runs
model-typical:
	@mkdir -p $(BUILD)/model
	@$(IVERILOG) -o $(BUILD)/model/model_tb.vvp benches/model/model_tb.sv $(MODEL_SOURCES)
	@for run in $(MODEL_CASES); do vvp -n $(BUILD)/model/model_tb.vvp +case=$$run | grep ' = ' || exit 1; done
