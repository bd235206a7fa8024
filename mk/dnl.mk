# Carry-code stimulus of the dnl bench, and both sweeps side by side outside CI

stimulus: $(BUILD)/stimulus/dnl_carry_stimulus.inc
$(BUILD)/stimulus/dnl_carry_stimulus.inc: scripts/dnl_stimulus.py
	python3 $< --codes carry $@

# Both sweeps on the regulator's 20 mismatch samples at tt and VIN 1.1 V, two runs at a time.
# The all-code sweep runs from a copy of the configuration with its deck swapped, so both
# draw the same seeds. signoff exits non-zero because the body bias rows refuse to run, so
# each sample's figures are checked here instead, and a missing one stops the target.
DNL_COMPARE := $(BUILD)/dnl_compare
DNL_SAMPLES := 20

.PHONY: dnl-compare dnl-compare-runs dnl-compare-table
dnl-compare: setup
	$(MAKE) all
	$(MAKE) dnl-compare-runs
	$(MAKE) dnl-compare-table

dnl-compare-runs:
	@mkdir -p $(DNL_COMPARE)
	sed 's#deck = "benches/dnl_carry.sp"#deck = "benches/dnl.sp"#' signoff/lovdropreg.toml > $(DNL_COMPARE)/full.toml
	grep -q '^deck = "benches/dnl.sp"$$' $(DNL_COMPARE)/full.toml
	-signoff sim signoff/lovdropreg.toml dnl --corner tt --at vdd=1.1 -j 2 --out $(DNL_COMPARE)/carry \
		> $(DNL_COMPARE)/carry.log 2>&1
	-signoff sim $(DNL_COMPARE)/full.toml dnl --corner tt --at vdd=1.1 -j 2 --out $(DNL_COMPARE)/full \
		> $(DNL_COMPARE)/full.log 2>&1

# One line per sample: worst DNL and its code in each sweep, their difference, and ngspice's time
dnl-compare-table:
	@printf '| Sample | Carry codes | Code | All codes | Code | Difference | Carry time | All-code time |\n' > $(DNL_COMPARE)/table.md
	@printf '|---|---|---|---|---|---|---|---|\n' >> $(DNL_COMPARE)/table.md
	@for sample in $$(seq 1 $(DNL_SAMPLES)); do \
		row="| $$sample"; \
		for sweep in carry full; do \
			run=$$(ls -d $(DNL_COMPARE)/$$sweep/spec/dnl/tt_vdd_1.1_sample_$$sample 2>/dev/null); \
			figures=$$(SIGNOFF_DIR=$$run python3 scripts/dnl.py) || { echo "dnl-compare: no figures for sample $$sample of the $$sweep sweep" >&2; exit 1; }; \
			worst=$$(echo "$$figures" | sed -n 's/^dnl_max_lsb = //p'); \
			code=$$(echo "$$figures" | sed -n 's/^dnl_worst_code = //p'); \
			row="$$row | $$worst | $$code"; \
			eval "$${sweep}_worst=$$worst"; \
			time=$$(sed -n 's/^Total elapsed time (seconds) = *\([0-9.]*\).*/\1/p' $$run/run.log); \
			test -n "$$time" || { echo "dnl-compare: no ngspice time for sample $$sample of the $$sweep sweep" >&2; exit 1; }; \
			eval "$${sweep}_time=$$time"; \
		done; \
		row="$$row | $$(awk -v a=$$carry_worst -v b=$$full_worst 'BEGIN { printf "%+.4f", a - b }')"; \
		echo "$$row | $$carry_time s | $$full_time s |" >> $(DNL_COMPARE)/table.md; \
	done
	@cat $(DNL_COMPARE)/table.md
