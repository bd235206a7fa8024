# Carry-code stimulus of the dnl bench, and both sweeps side by side outside CI

stimulus: $(BUILD)/stimulus/dnl_carry_stimulus.inc
$(BUILD)/stimulus/dnl_carry_stimulus.inc: scripts/dnl_stimulus.py
	python3 $< --codes carry $@
