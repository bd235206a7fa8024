# Recorded runs outside CI (benches/records.toml), one run folder and log per run in build/records

RECORDS := $(BUILD)/records

.PHONY: records records-runs
records: setup
	$(MAKE) all
	$(MAKE) flow-bench
	$(MAKE) records-runs

# signoff empties its --out folder, so each log is kept beside it. A record that misses its
# band leaves signoff's status non-zero, and the log says so, so the status is not checked here.
records-runs:
	@mkdir -p $(RECORDS)
	-signoff sim benches/records.toml step --corner tt -j 4 --out $(RECORDS)/step_mismatch > $(RECORDS)/step_mismatch.log 2>&1
	-signoff sim benches/records.toml release_partial --corner slow_cold -j 1 --out $(RECORDS)/release_partial > $(RECORDS)/release_partial.log 2>&1
	-signoff sim benches/records.toml dc -j 3 --out $(RECORDS)/dc_rtop > $(RECORDS)/dc_rtop.log 2>&1
	-signoff sim benches/records.toml dc_routed -j 2 --out $(RECORDS)/dc_routed > $(RECORDS)/dc_routed.log 2>&1
	-signoff sim benches/records.toml comparator_delay -j 3 --out $(RECORDS)/comparator_delay > $(RECORDS)/comparator_delay.log 2>&1
	-signoff sim benches/records.toml kick -j 3 --out $(RECORDS)/kick > $(RECORDS)/kick.log 2>&1
	@cat $(RECORDS)/*.log
