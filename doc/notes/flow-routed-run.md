# Flow and routed-netlist run

Four problems were met while the flow and its transistor check were brought up on 2026-12-23. Each was found in a run of flow/run.sh or scripts/flow_routed.py on that day. When the controller gained upper, sink and its new cases on 2026-12-24, nothing failed in the flow or in the checks, and only the run time of the transistor check grew (last section).

## Setup slack of the chip's inputs

**What failed.** With 50 ns of input delay on rst_n, test_en and test_code, the worst setup slack at the slow library was 29.33 ns (6_finish.rpt of the first flow run). With 10 ns it was 69.82 ns, under the 70 ns that we design for.

**Cause.** Both times the worst path was test_en to test_cmp, which is combinational and passes the chip on both sides. Hold repair at the slow library turns the input buffer of test_en into a 5.9 ns delay buffer, because the clock reaches the registers about 1.1 ns after the port there and the inputs are given no minimum delay. test_cmp also carried the gate drivers' 0.1 pF load.

**Fix.** The chip's inputs get 10 ns, a clock-to-output and wiring at slow_cold, and test_cmp gets 0.02 pF, the load of one input of the chip's test logic, since it drives no gate driver. The slack is then 72.19 ns. No change to rtl/ldo_ctrl.sv was needed.

## A kit model that ngspice refuses at ss

**What failed.** The first routed netlist stopped ngspice at once: "Fatal error: detected during BSIM4v5.5.0 parameter checking for model phighvt_model.46" (Dsub and Pclm negative), on device x6 of a hold buffer, sky130_fd_sc_hd__dlygate4sd3_1.

**Cause.** The kit's ss model of pfet_01v8_hvt at W 0.42 um and L 0.5 um fails the parameter check. The same device runs at tt and ff. One device per size of every size in the kit's sky130_fd_sc_hd cell netlist (43 MOS sizes, one operating point each at ss, 1.1 V) found no other size that fails, and only dlygate4sd3_1 uses that one.

**Fix.** dlygate4sd3_1 is in DONT_USE_CELLS, so hold repair uses clkdlybuf4s25_1 and clkdlybuf4s50_1 instead.

## ngspice's time step

**What failed.** The first full run took more than 7 CPU-minutes before it was stopped.

**Cause.** `tran 0.1n T` without a maximum step limits every step to 0.1 ns, which is 1,000 points per cycle for a circuit that switches only near its edges.

**Fix.** The deck gives a maximum step of 5 ns (`tran 0.1n T 0 5n`). The PWL corners and ngspice's error control place the points at the edges.

## Model expansion

**What failed.** With the time step fixed, the 46-cycle stimulus still took 7.2 CPU-minutes, and a run of 300 ns showed 117 s of subcircuit and parameter expansion and 36 s of parsing ahead of 13 s of transient analysis.

**Cause.** Each kit MOS device is a subcircuit that carries its own copy of every bin of its model, 48 for nfet_01v8. With about 3,000 devices the expanded deck held 499,716 lines, and the expansion time grows faster than the device count (8 ms per device for 800 devices, 39 ms for 3,000).

**Fix.** scripts/flow_routed.py writes a copy of the kit's models_fet.spice beside the deck in which the nfet_01v8 and pfet_01v8_hvt subcircuits keep only the bins that some device of the netlist selects (bins are kept on both sides of an edge). The other devices and all parameters are untouched. Expansion and parsing then took 11 s. A 400 ns run of the routed netlist gave the same 245 points with exactly the same values of code and test_cmp with the trimmed and the full model file. The stimulus was also shortened from 46 to 27 cycles, and the deck uses KLU, which took the transient of the 300 ns run from 13.0 s to 9.5 s.

## Run time with the new cases

**What happened.** The flow bench took 10.6 CPU-minutes on 2026-12-24 (`signoff sim signoff/lovdropreg.toml flow --corner tt -j 1 --out build/runs/flow`), against 6.1 CPU-minutes on 2026-12-23. ngspice's transient took 344 s for 3,653 time points, against 206 s for 2,559 points of the whole ngspice run before.

**Cause.** The stimulus grew from 27 to 34 cycles to run through the halving, the quartering, the sink and test mode behind its synchroniser, and each cycle costs about 100 time points. Each point also costs about 0.095 s against 0.08 s before, because the routed netlist is larger. It holds 356 cells, 39 of them flops and 29 delay cells, after the case table with upper, the halving history, the quartering flag, the sink and the ten flops of the test_en synchroniser and the test_code register were added.

With the double-tail comparator's delays in the constraints (9.59 ns to 9.62 ns on the comparator inputs), the CI run of commit fd2fb0d routed 357 cells, 39 of them flops and 30 delay cells, and ngspice's transient took 404 s for 3,736 time points.

**Fix.** None yet. The stimulus has no idle cycle to spare: the four reset cycles are the least that releases the synchroniser, and every later cycle takes a case of the table or shows the result of one. If the sign-off's CPU budget needs the 4 minutes back, the choice is between fewer paths in the transistor run and a looser tolerance in its deck, and neither was tried.
