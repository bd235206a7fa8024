# Controller through the stock flow

ldo_ctrl goes through the stock OpenROAD-flow-scripts flow on sky130hd, from rtl/ldo_ctrl.sv to a routed GDS, with the design configuration in flow/config.mk and the constraints in flow/constraint.sdc. flow/run.sh runs the flow into build/flow, times the routed design at the slow and fast kit libraries, and runs the kit's KLayout deck on the GDS. scripts/flow_routed.py then runs the reset test of the logic bench on the routed netlist in Icarus, turns the routed netlist into transistors and runs it at slow_cold against the RTL. `make -s flow-bench` does all of it and prints the figures.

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
| NUM_CORES | 4 | given on the command line in flow/run.sh. The flow bench runs last in the sign-off, when most cores are idle, and most of its time goes to pin access and routing, which use more than one thread |

SYNTH_ARGS is passed to both of the flow's `synth` calls. With -noabc, Yosys skips the technology-independent ABC pass inside `synth`, and the only ABC run left is the flow's own mapping to the kit's Liberty (one "Executing ABC pass" in 1_2_yosys.log). That pass is the one that the kit's note on Yosys and ABC is about.

Synthesis maps to the platform's typical library, because the stock flow has no setting for another one. Every later step, and every slack below, uses the two corner libraries. The derate is 5% early and late on cells and nets, set in the SDC, so the flow repairs against it too.

## Constraints

The clock is 100 ns on clk with a 1 ns transition. After the tree is built the flow propagates the clock, and every input and output delay counts from the clk port, where the comparators take the same clock.

| Ports | Max delay | Min delay | Other | Reason |
|---|---|---|---|---|
| below, upper | 9.59 ns | 1.33 ns | 1 ns transition | the main and upper comparators' decision times at slow_cold, see below |
| under, over | 9.62 ns | 1.33 ns | 1 ns transition | the low and high comparators' decision times at slow_cold |
| rst_n, test_en, test_code[7:0] | 10 ns | 0 ns | 1 ns transition | the chip's registers on the same clock, a clock-to-output and wiring at slow_cold, and nothing assumed for hold |
| code[7:0] | 10 ns | 0 ns | 0.1 pF | code7 drives eight gate_driver inputs of about 7 fF each plus the lines to them. A driver edge may take 8 ns at slow_cold and the array current must settle before the next evaluation |
| sink | 10 ns | 0 ns | 0.05 pF | the small driver gate of the discharge cell (a few fF) and a line of tens of fF to it |
| test_cmp | 10 ns | 0 ns | 0.02 pF | one input of the chip's test logic |

Each comparator input has its own maximum delay, the longest clock-to-output delay of that comparator over the corners and crossings. With the double-tail comparator they are 9.59 ns for below and upper and 9.62 ns for under and over, each at slow_cold with 1 mV overdrive (`make records` and `make crossings`, 2026-12-24). For the earlier cell with the 16/1 input pair (note on the main comparator offset) they were 8.1 ns on over and 7.93 ns on the other three. They are set once, in the four `set comparator_max_ns(...)` lines near the top of flow/constraint.sdc, and scripts/flow_routed.py reads the same lines to time its stimulus, so the constraints and the transistor check cannot disagree. The routed check fails when one of the four is missing, given twice or not a number.

The minimum is 1.33 ns on all four, the shortest decision of that earlier cell (fast_cold, one input at 0 V). The double-tail cell's shortest is 1.73 ns at the same crossing, so hold is checked with 0.4 ns in hand. The kit input buffer is not added to either bound. The flow inserts its own input buffer on every port, so that buffer is in the timed netlist already. The comparator bench loads each comparator with a kit buf_1, which is close to the input buffer that the flow places.

## Results

Figures from the flow bench of the CI run of commit fd2fb0d (`signoff run signoff/lovdropreg.toml`, which runs `make -s flow-bench`), with the controller that has upper, sink, the halving, the quartering, the test_en synchroniser and the test_code register, and with the comparator delays above. The corner is only a label, because the flow times its own libraries. The run met the rows logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast, logic_routed and routed_reset. The earlier run with 7.93 ns and 8.1 ns on the comparator inputs (`signoff sim signoff/lovdropreg.toml flow --corner tt -j 1 --out build/runs/flow`, 2026-12-24) gave 73.501 ns and 81.134 ns of setup slack and 1.982 ns and 0.208 ns of hold slack.

| Figure | Value | Limit |
|---|---|---|
| setup_slack_slow_ns | 71.790 | at least 50 in the specification, 70 in our design target |
| hold_slack_slow_ns | 1.983 | at least 0 |
| setup_slack_fast_ns | 79.472 | at least 0 |
| hold_slack_fast_ns | 0.208 | at least 0 |
| route_violations | 0 | 0 |
| routed_mismatches | 0 of 34 cycles | 0 |
| routed_unknown_outputs | 0 | 0 |

route_violations is the detailed router's last count (0) plus the items in the report of the kit's KLayout deck (sky130A_mr.drc with feol, beol and offgrid on, 0). The pins of the GDS are drawn on the metal drawing layers first (scripts/flow_drc.py), because the deck reads no pin shapes. The antenna and density rules are not checked: the deck holds neither, the flow's own antenna report is not read, and Magic's rules are not run. No LVS was run on the routed block, because the flow's `make lvs` fails as installed.

The slacks come from flow/slacks.tcl, which reads 6_final.odb, the flow's final SDC and its SPEF at each library in turn. The slowest setup paths at the slow library are:

| Path | Slack |
|---|---|
| below to test_cmp | 71.79 ns |
| below to code[6] | 76.54 ns |
| below to crossing[6] | 77.19 ns |
| below to crossing[5] | 77.49 ns |
| upper to code[7] | 77.91 ns |

The report lists the eight worst endpoints only, and all of them start at below or upper, so the slowest register path and the paths from over do not appear in this run. In the earlier run the slowest register path was code[0] to crossing[5] at 79.37 ns and over to code[7] had 81.82 ns.

The worst path, below to test_cmp, passes the chip on both sides: 9.59 ns outside, the input buffer of below (a clkdlybuf4s25_1 delay cell of 4.1 ns), an and2, the output buffer of test_cmp (also a clkdlybuf4s25_1, 2.5 ns) and 10 ns outside again. The delay cell on below comes from hold repair, because below may change 1.33 ns after the edge and the clock reaches the registers about 1.37 ns after the port at the slow library. The slowest register path was the nine-bit sum of the mean through a full adder and the case multiplexer into the crossing register. The design target of 70 ns is met.

Before the new logic the worst path was test_en to test_cmp at 72.19 ns. test_en now passes through the two-flop synchroniser before it reaches test_cmp, so that path starts at a register and is short.

The worst hold slacks are both on the reset synchroniser, reset_sync[0] to reset_sync[1] (1.98 ns at the slow library, 0.21 ns at the fast one), two flops on one clock buffer with nothing between them.

The earlier signoff run took 10.6 CPU-minutes (627 s user, 11 s system) and 9.4 minutes of wall time, with other simulations sharing the machine. In the runs by hand flow/run.sh took 4.3 CPU-minutes and scripts/flow_routed.py 6.4, and in the signoff run ngspice's transient took 344 s for 3,653 time points. That is about 4 CPU-minutes more than before the new logic, and the note on the routed netlist run gives the cause. In the CI run of commit fd2fb0d the transient took 404 s for 3,736 time points (build/flow/routed/ngspice.log), and the CI log gives no CPU time for the flow bench on its own.

## Reset test of the routed netlist

The logic bench's reset test (benches/logic/ldo_ctrl_reset_tb.sv) is compiled unchanged with 6_final.v and the kit's cell models, as the logic bench does with the project's own synthesis, and its count of unknown outputs is printed as routed_unknown_outputs. The project row routed_reset holds it at 0. The routed netlist adds the clock tree, the port buffers and 30 delay cells in the CI run of commit fd2fb0d (16 clkdlybuf4s25_1 and 14 clkdlybuf4s50_1, some of them in place of port buffers) to the synthesised one. The flow writes no tap or filler cells into 6_final.v. As a check of the test on this netlist, on 2026-12-24 a copy of 6_final.v whose second test_en synchroniser flop takes x at D gave 9 unknown outputs, and a copy whose code[3] flop has its reset tied off stopped the test with a nonzero code in reset, which fails the bench.

## Routed netlist at slow_cold

scripts/flow_routed.py reads 6_final.v and 6_final.spef and writes one SPICE subcircuit of kit cells, with the wire capacitance of every net from the SPEF to vss. The cells come from the kit's SPICE netlist. That netlist gives no drain or source areas, so each device gets one unshared strip 0.29 um long (ad = w x 0.29), which overstates the junctions of shared diffusion and so errs on the slow side. benches/routed/routed.sp holds the slow_cold conditions (ss devices, res and cap high, 0 C, 1.1 V) and drives clk through a clkbuf_4 and every input through a buf_1, with 1 ns edges from PWL sources. The code outputs carry 0.1 pF, sink 0.05 pF and test_cmp 0.02 pF, as in the constraints.

Each cycle every comparator input changes at its own maximum delay from the constraints after the rising edge, and the chip inputs 10 ns after it. code, sink and test_cmp are read 1 ns before the next rising edge, so sample k shows the inputs of cycle k-1 taken. A bit between 20% and 80% of the supply counts as unknown and so as a mismatch. benches/routed/ldo_ctrl_routed_tb.sv runs rtl/ldo_ctrl.sv in Icarus on the same rows with the same delays, and every sample is compared. The 34 samples are:

| Samples | Code read | Path |
|---|---|---|
| 0 to 4 | 0 | reset with below and under high, then the two edges of the reset synchroniser |
| 5, 6 | 8, 16 | +8 from 0, test_en raised |
| 7 to 10 | 243, 251, 255, 255 | one edge of test mode loads 243 while test_code already reads 12, then +8 into saturation and at 255 |
| 11, 12 | 63, 64 | the first exit from under after reset quarters 255, then +1 carrying through bits 0 to 5 |
| 13 to 16 | 32, 31, 30, 15 | upper halves 64 at a downward crossing and turns the sink on, is ignored at the next two edges while the sink is held, and halves again at the third |
| 17, 18 | 127, 63 | test mode loads 127 and turns the sink off, and upper halves at once because test mode cleared the halving history |
| 19 to 23 | 127, 128, 129, 128, 127 | test mode loads 127 and turns the sink off, +1 carrying through bits 0 to 6, the mean of 129 and 127 carrying into bit 8, -1 from 128 borrowing through every bit |
| 24 to 28 | 135, 247, 255, 255, 251 | under at an upward crossing (+8 carrying through bits 3 to 6), test mode loads 247, +8 to 255, +1 at 255, the mean of 255 and 247 |
| 29 to 33 | 0, 0, 0, 1, 0 | over turns the sink on, -1 at zero with the sink held, an upward crossing releases the sink, +1, and the mean of 1 and a cleared register |

sink is high in samples 13 to 16, 18, 29 and 30, and test_cmp in samples 6, 18 and 24, the test-mode cycles with below high. tests/test_flow_routed.py checks these paths on a model of the case table, and the model against the RTL's samples above. The clear of the crossing register after 32 cycles at code 0 is not in the stimulus, because it alone would take 32 cycles. The logic bench covers it at the RTL.
