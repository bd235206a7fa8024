# ldo_ctrl through the stock OpenROAD flow, then its routed netlist as transistors at slow_cold
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/ldo_ctrl/base

.PHONY: flow flow-routed flow-bench
flow:
	@flow/run.sh

flow-routed:
	@python3 scripts/flow_routed.py --results $(FLOW_RESULTS) --out $(BUILD)/flow/routed

# One command for the sign-off, which prints the slacks, the violations, the mismatches and the
# unknown outputs of the routed netlist's reset test
flow-bench:
	@flow/run.sh
	@python3 scripts/flow_routed.py --results $(FLOW_RESULTS) --out $(BUILD)/flow/routed
