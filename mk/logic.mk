# Logic bench: the controller RTL in the real-number plant, and the reset of its gate netlist in Icarus
LOGIC_DIR := $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/logic)
CELL_MODELS := $(CTRL_CELLS)/verilog/primitives.v $(CTRL_CELLS)/verilog/sky130_fd_sc_hd.v

.PHONY: logic-bench logic-tb logic-reset

logic-bench: logic-tb logic-reset

# Each run must reach its last line, because a figure from a run cut short would read as a pass
logic-tb:
	@mkdir -p $(LOGIC_DIR)
	@$(IVERILOG) -s ldo_ctrl_logic_tb -o $(LOGIC_DIR)/logic_tb.vvp \
		benches/logic/ldo_ctrl_logic_tb.sv model/ldo_plant.sv $(CTRL_RTL)
	@vvp -n $(LOGIC_DIR)/logic_tb.vvp > $(LOGIC_DIR)/logic_tb.log; status=$$?; \
		cat $(LOGIC_DIR)/logic_tb.log; \
		test $$status -eq 0 && grep -q '^logic testbench finished$$' $(LOGIC_DIR)/logic_tb.log \
		|| { echo "logic testbench did not run to its end"; exit 1; }

# The cell models print thousands of warnings, so they go to a log that is shown only on failure
logic-reset: $(BUILD)/synth/ldo_ctrl.v
	@mkdir -p $(LOGIC_DIR)
	@iverilog -g2012 -Wno-timescale -s ldo_ctrl_reset_tb -o $(LOGIC_DIR)/reset_tb.vvp \
		benches/logic/ldo_ctrl_reset_tb.sv $< $(CELL_MODELS) 2> $(LOGIC_DIR)/reset_compile.log \
		|| { grep -v 'Choosing typ\|Timing checks are not' $(LOGIC_DIR)/reset_compile.log; exit 1; }
	@vvp -n $(LOGIC_DIR)/reset_tb.vvp > $(LOGIC_DIR)/reset_tb.log; status=$$?; \
		cat $(LOGIC_DIR)/reset_tb.log; \
		test $$status -eq 0 && grep -q '^reset test finished$$' $(LOGIC_DIR)/reset_tb.log \
		|| { echo "reset test did not run to its end"; exit 1; }
