# Controller through the stock flow

ldo_ctrl goes through the stock OpenROAD-flow-scripts flow on sky130hd, from rtl/ldo_ctrl.sv to a routed GDS, with the design configuration in flow/config.mk and the constraints in flow/constraint.sdc. flow/run.sh runs the flow into build/flow, times the routed design at the slow and fast kit libraries, and runs the kit's KLayout deck on the GDS. scripts/flow_routed.py then turns the routed netlist into transistors and runs it at slow_cold against the RTL. `make -s flow-bench` does both and prints the figures.

## Settings

| Variable | Value | Why |
|---|---|---|
| CORNERS | slow fast | the flow repairs setup and hold at both ends of the kit's libraries |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v28.lib | the slowest library of the kit |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the fastest library of the kit |
| SYNTH_ARGS | -noabc | see below |
| SYNTH_HDL_FRONTEND | slang | the same front end as the project's own synthesis |
| HOLD_SLACK_MARGIN | 0.2 ns | hold is repaired 0.2 ns past zero, so small differences in the final extraction keep it positive |
| DONT_USE_CELLS | adds sky130_fd_sc_hd__dlygate4sd3_1 | its ss model fails in ngspice (note on the routed netlist run) |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.55 | a small block with room for the hold buffers |
| NUM_CORES | 2 | given on the command line in flow/run.sh, because the machine is shared |

SYNTH_ARGS is passed to both of the flow's `synth` calls. With -noabc, Yosys skips the technology-independent ABC pass inside `synth`, and the only ABC run left is the flow's own mapping to the kit's Liberty (one "Executing ABC pass" in 1_2_yosys.log). That pass is the one that the kit's note on Yosys and ABC is about.

Synthesis maps to the platform's typical library, as the stock flow does. Every later step, and every slack below, uses the two corner libraries. The derate is 5% early and late on cells and nets, set in the SDC, so the flow repairs against it too.

## Constraints

The clock is 100 ns on clk with a 1 ns transition. After the tree is built the flow propagates the clock, and every input and output delay counts from the clk port, where the comparators take the same clock.

| Ports | Max delay | Min delay | Other | Reason |
|---|---|---|---|---|
| below, under, over | 7.93 ns | 1.47 ns | 1 ns transition | the comparators' decision times in doc/crossings.md: 7.93 ns at slow_cold with 1 mV overdrive, 1.47 ns at fast_hot with one input at 0 V |
| rst_n, test_en, test_code[7:0] | 10 ns | 0 ns | 1 ns transition | the chip's registers on the same clock, a clock-to-output and wiring at slow_cold, and nothing assumed for hold |
| code[7:0] | 10 ns | 0 ns | 0.1 pF | code7 drives eight gate_driver inputs of about 7 fF each plus the lines to them. A driver edge may take 8 ns at slow_cold and the array current must settle before the next evaluation |
| test_cmp | 10 ns | 0 ns | 0.02 pF | one input of the chip's test logic |

The kit input buffer is not added to the comparators' delays. The flow inserts its own input buffer on every port, so that buffer is in the timed netlist already. The comparator bench loads each comparator with a kit buf_1, which is close to the input buffer that the flow places. Note that the crossing fast_cold gave 1.33 ns with one input at 0 V (doc/crossings.md), which is shorter than the 1.47 ns used here. The hold slack at the fast library is 0.2 ns, so the 0.14 ns difference is covered only by that margin.

## Results

Figures from `make -s flow-bench` on 2026-12-23 (no corners, the flow's own libraries).

| Figure | Value | Limit |
|---|---|---|
| setup_slack_slow_ns | 72.191 | at least 50 in the specification, 70 in our design target |
| hold_slack_slow_ns | 2.001 | at least 0 |
| setup_slack_fast_ns | 79.121 | at least 0 |
| hold_slack_fast_ns | 0.205 | at least 0 |
| route_violations | 0 | 0 |
| routed_mismatches | 0 of 27 cycles | 0 |

route_violations is the detailed router's last count (0) plus the items in the report of the kit's KLayout deck (sky130A_mr.drc with feol, beol and offgrid on, 0). The pins of the GDS are drawn on the metal drawing layers first (scripts/flow_drc.py), because the deck reads no pin shapes. Density rules are not run, and neither are Magic's rules. The flow's `make lvs` is not used and no LVS was run on the routed block.

The worst setup path at the slow library is test_en to test_cmp, a path through the chip on both sides: 10 ns outside, a 5.9 ns input delay buffer that hold repair placed on test_en (it fans out to twelve registers' next-state logic), an and2 and the output buffer, and 10 ns outside again. The worst register path at the slow library takes far less. The slacks come from flow/slacks.tcl, which reads 6_final.odb, the flow's final SDC and its SPEF at each library in turn.

The whole command took 7.1 CPU-minutes (410 s user, 16 s system) and 6.2 minutes of wall time, with other simulations sharing the machine. `signoff sim` of a scratch configuration with this bench (`--corner tt`, the same day) printed the same figures, met the five logic rows, and took 6.1 CPU-minutes and 5.2 minutes of wall time. In that run the flow's steps took about 160 CPU-seconds by their own logs, most of it the router's pin access (about 55 s in each of global and detailed routing), and ngspice took 206 s for 2,559 time points.

## Routed netlist at slow_cold

scripts/flow_routed.py reads 6_final.v and 6_final.spef and writes one SPICE subcircuit of kit cells, with the wire capacitance of every net from the SPEF to vss. The cells come from the kit's SPICE netlist. That netlist gives no drain or source areas, so each device gets one unshared strip 0.29 um long (ad = w x 0.29), which overstates the junctions of shared diffusion and so errs on the slow side. benches/routed/routed.sp holds the slow_cold conditions (ss devices, res and cap high, 0 C, 1.1 V) and drives clk through a clkbuf_4 and every input through a buf_1, with 1 ns edges from PWL sources. The code outputs carry 0.1 pF and test_cmp 0.02 pF, as in the constraints.

Each cycle the comparator inputs change 7.93 ns after the rising edge and the chip inputs 10 ns after it, and code and test_cmp are read 1 ns before the next rising edge, so sample k shows the inputs of cycle k-1 taken. A bit between 20% and 80% of the supply counts as unknown and so as a mismatch. benches/routed/ldo_ctrl_routed_tb.sv runs rtl/ldo_ctrl.sv in Icarus on the same rows with the same timing, and every sample is compared. The 27 samples are:

| Samples | Code read | Path |
|---|---|---|
| 0 to 6 | 0 | reset, its release, then -1 at zero |
| 7 to 9 | 127, 128, 129 | test_code 127, then +1 carrying through bits 0 to 6 |
| 10, 11 | 128, 127 | the mean of 129 and 127, a carry from bit 0 into bit 8, then -1 from 128 |
| 12 to 14 | 119, 127, 135 | test_code 119, then +8 twice, the second carrying through bits 3 to 7 |
| 15 to 20 | 243, 251, 255, 255, 255, 249 | test_code 243, +8 into saturation and at 255, +1 at 255, the mean of 255 and 243 |
| 21 to 26 | 0, 0, 0, 0, 1, 0 | over, -1 at zero, the means of a cleared register |

test_cmp is high in samples 6 and 14, the test cycles with below high, and low in the others.
