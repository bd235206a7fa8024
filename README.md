# lovdropreg

lovdropreg is a digital low-dropout regulator for SKY130. It gives the always-on logic of a chip a 0.9 V rail from a 1.1 V to 1.4 V battery, for loads from 20 uA to 2 mA, with a 100 nF capacitor off chip. Three clocked comparators watch VOUT every 100 ns and a small controller in sky130_fd_sc_hd cells sets how many of 255 PMOS switch units conduct from VIN to VOUT.

The controller uses fast current tracking, as in "A 250 mV supply voltage digital low-dropout regulator using a fast current tracking scheme" (ETRI Journal, section II-1). At each crossing of VOUT and VREF the 8-bit code becomes the mean of the codes at the last two crossings, so the supply current lands on the load current instead of ringing around it. Below VREF_L the code climbs by eight per cycle, above VREF_H it drops to zero, and between crossings it moves by one.

This release is the whole regulator as first-cut transistors with the controller in the loop, the switch array and its gate driver drawn and extracted, a real-number model with its parameters from block runs at each corner, a self-checking logic testbench and reset test of the controller, and the controller through the kit's stock OpenROAD flow. doc/datasheet.md is the datasheet. Both the regulator's configuration and the drawn cells' own configuration end with SIGNOFF PASS, and signoff/pending is empty (see Results).

## Block diagram

```
 vtop 0.945 V ─┬───────────────────────────────────────┐ VREF_H
          ref_ladder ─ vref 0.900 V ──┐                │
               └────── vref_l 0.8775 V┼────────┐       │
 vout ──────────────────────┬─────────┼────────┼───────┤
                      ┌─────┴────┐┌───┴────┐┌──┴─────┐
 clk ────────┬───────►│ main     ││ low    ││ high   │  3 x sa_comparator
             │        └─ below ──┘└─ under ┘└─ over ─┘
             │             └──────────┼─────────┘
             └──────────────► ldo_ctrl (sky130_fd_sc_hd on vin_ctrl) ◄─ rst_n, test_en, test_code[7:0]
                                      │ code[7:0]                    ─► test_cmp
                              gate_driver copies per binary group (power_stage)
                                      │ gate[7:0]
 vin ──────────────────► switch_array: 255 units in groups of 1, 2, 4 ... 128 ──► vout ──┬── 100 nF, 20 mOhm
                                                                                         └── load 20 uA to 2 mA
```

| Block | View | Contents |
|---|---|---|
| ref_ladder | xschem/ref_ladder.sch | 42 equal res_high_po segments, 5,500 um2 of nfet_01v8_lvt gate on each tap |
| sa_comparator | xschem/sa_comparator.sch | StrongARM with nfet_01v8_lvt inputs and a NAND SR latch |
| gate_driver | xschem/gate_driver.sch, layout/gate_driver.tcl | inverter on vin_ctrl, copies in parallel on the larger groups, drawn as one 2.2 um by 6.3 um cell |
| switch_unit | xschem/switch_unit.sch | four pfet_01v8_lvt in series, W 3.3 um, L 0.35 um |
| switch_array | spice/switch_array.spice, layout/switch_array.tcl | 255 unit instances in groups of 1 to 128, drawn with a spare and a ring of dummies |
| power_stage | spice/power_stage.spice | gate drivers, array, damped vin_ctrl decoupling |
| ldo_analog | spice/ldo_analog.spice | ladder, comparators, power_stage |
| ldo_ctrl | rtl/ldo_ctrl.sv | controller with its test mode |
| ldo_top | spice/ldo_top.spice | ldo_analog and the synthesised ldo_ctrl as transistors |

## Results

Every figure below comes from the CI run of commit 1264ea1 on 2026-12-23 (`.ci/run` on a clean clone), which ended with SIGNOFF PASS for both configurations. The CI run of commit 23b4fb9, which simulated the same extraction of the gate driver through a netlist of its own, gave every figure the same. Every transistor row of the regulator simulates the extracted switch array (capacitance only, less the shorted dummies and the couplings under 0.1 fF, see Departures) and the extracted gate driver, with the other blocks from their schematics, so signoff labels them "met on the schematic". The offset row holds no array and is a schematic figure. "Worst" is the worst corner or sample.

| Row | Worst figure | Limit | Where | From | Status |
|---|---|---|---|---|---|
| regulation_typical | 0.44 mV | at most 15 mV | tt | extracted array | met |
| regulation | 2.72 mV | at most 15 mV | slow_cold (fast_hot 2.18, tt 0.44) | extracted array | met |
| dc_error | 0.76 mV | at most 15 mV | fast_hot (tt 0.72, slow_cold 0.37) | extracted array | met |
| dc_error_mismatch | 3.69 mV | at most 15 mV | tt, sample 10 of 10 | extracted array | met |
| comparator_offset | 2.20 mV sigma | at most 3 mV | tt, 1.1 V, 30 samples | schematic | met |
| undershoot | 37.2 mV | at most 60 mV | slow_cold (tt 28.9, fast_hot 24.9) | extracted array | met |
| settling | 6.2 us | within 30 us | slow_cold (tt 3.8, fast_hot 2.9) | extracted array | met |
| startup | 17.5 us | within 40 us | slow_cold (tt 10.5, fast_hot 6.4) | extracted array | met |
| array_dnl | 0.191 LSB | at most 0.5 LSB | tt, 1.1 V, sample 7 of 20 | extracted array | met |
| array_monotonic | 1 | 1 | tt, 1.1 V, all 20 samples | extracted array | met |
| quiescent | 8.68 uA | at most 30 uA | tt | extracted array, controller as transistors | met |
| model_undershoot | 37.1 mV | at most 60 mV | slow_cold (tt 30.4, fast_hot 25.9) | model | met |
| model_agreement (goal) | 0.998 | 0.8 to 1.2 | worst model over worst transistor undershoot | model and extracted array | met |
| logic_bench | 0 failures | 0 | | controller RTL in the model's plant | met |
| logic_reset | 0 unknown outputs | 0 | | gate netlist in Icarus | met |
| logic_setup_slow | 72.2 ns | at least 50 ns | ss_n40C_1v28, 5% derate, routed | OpenROAD flow | met |
| logic_hold_slow | 2.00 ns | at least 0 | ss_n40C_1v28 | OpenROAD flow | met |
| logic_setup_fast | 79.1 ns | at least 0 | ff_n40C_1v95 | OpenROAD flow | met |
| logic_hold_fast | 0.21 ns | at least 0 | ff_n40C_1v95 | OpenROAD flow | met |
| logic_routed | 0 violations | 0 | detailed route and KLayout DRC | OpenROAD flow | met |
| falling_load_rise (project row) | 0.10 mV | at most 15 mV | | controller RTL | met |
| ripple (stretch) | 1.58 mV | at most 2 mV | fast_hot (tt 1.21, slow_cold 0.53) | extracted array | met |
| efficiency (stretch) | 99.43 % | at least 99 % | fast_hot (tt 99.56, slow_cold 99.66) | extracted array | met |

The model bench printed recovery_us, the time from the first over-voltage event of a start-up at 20 uA until VOUT stays within 15 mV of VREF over a 1.5 ms record, of 164.4 us at tt, 156.4 us at slow_cold and 271.1 us at fast_hot. The flow bench's run of the routed controller as transistors at slow_cold matched the RTL in all 27 cycles of its longest paths.

The switch_array configuration judges the drawn cells, the array and the gate driver, in the same CI run:

| Check | Result |
|---|---|
| DRC | no errors in KLayout and in Magic, both cells |
| LVS | array: match, 1,020 devices, the 276 devices of the dummies and the spare dropped; gate driver: match, 2 devices and 4 ports |
| area | array 9,006 um2 (95.2 um by 94.6 um, the array with its ring 90 um by 90 um); gate driver 13.98 um2 (2.2 um by 6.3 um) |
| array_dnl at VIN 1.1 V | 0.027 LSB at tt, 0.051 at slow_cold, 0.018 at fast_hot, on the extracted array and drivers (at most 0.5) |
| fault_layout_lvs | caught by LVS |

In the regulator's configuration three planted faults are caught: fault_circuit_dc (vref one ladder segment high) by dc_error (23.6 mV at tt), fault_circuit_model (vref_l two segments low) by model_undershoot (75.2 mV at slow_cold), and fault_logic (the mean taken without the carry of the nine-bit sum) by logic_bench (74 failures). signoff/pending is empty: no row of the specification is open.

Drawing the gate driver replaced the schematic's two 0.5 fF wire estimates with the driver's extraction (2.4 fF, 1.4 fF of it between the rails). Against the CI run of commit 439bf8f, which simulated the drivers from their schematic, these figures moved most: undershoot from 38.4 mV to 37.2 mV at slow_cold and from 25.7 mV to 24.9 mV at fast_hot, settling at fast_hot from 4.2 us to 2.9 us, ripple from 1.996 mV to 1.58 mV at fast_hot and from 0.84 mV to 0.53 mV at slow_cold, and the drawn cells' array_dnl at slow_cold from 0.063 LSB to 0.051 LSB. model_agreement went from 0.968 to 0.998: the model takes no figure from the drivers, and the transistors' worst undershoot came down to meet it. Every other figure moved by at most 0.08 mV, 0.07 uA or 0.006 LSB. Ripple and settling depend on where the limit cycle falls against the comparator threshold, and the note on ripple shows how far a sub-millivolt shift of the threshold moves the ripple (1.30 mV to 1.83 mV at fast_hot over 20 draws in the behavioural loop). Which part of the driver's extraction moved these two figures was not traced further.

## Layout

layout/switch_array.tcl draws the unit and a dummy once and places 18 by 18 of them: 255 units and a spare in a 16 by 16 grid inside a ring of dummies. Every group of two or more units is point-symmetric about the centre (group 7 on one colour of a checkerboard, group 6 on half of the other, and so on), eight gate lines run along the rows, and the vin and vout straps reach their ports on opposite edges. The note on the layout gives the map and the wiring. The picture is made by `make layout-plot` from the GDS of `make layout`.

![switch_array layout](doc/plots/switch_array_layout.png)

layout/gate_driver.tcl draws the gate driver: one inverter, 2.2 um by 6.3 um, the nfet below and the pfet above one poly gate, vss and vdd rails in metal1 over their taps, and the input and output on metal1 pads between the devices. Its sources and drains hold 0.29 um of diffusion beyond the gate, so the extraction has the junction sizes that the schematic assumes. The copies of the driver are instances of this cell; their placement beside the array's gate trunks belongs to a top-level layout, which is not drawn. The note on the gate driver layout gives the rules that the first cut missed.

![gate_driver layout](doc/plots/gate_driver_layout.png)

## How it works

The ladder divides vtop into VREF (20/21 of vtop) and VREF_L (13/14), and vtop itself is VREF_H. On every rising clock edge the three StrongARM comparators decide whether VOUT is below VREF (below), below VREF_L (under) and above VREF_H (over), and their NAND latches hold the decisions for the rest of the cycle. The controller registers them at the next rising edge, so every path in the loop is a whole period long, and sets the next code from this table:

| Case | Next code | Crossing register |
|---|---|---|
| over | 0 | cleared |
| under | code + 8, at most 255 | held |
| below differs from the previous cycle | (code + crossing) / 2 | the same mean |
| below | code + 1, at most 255 | held |
| otherwise | code - 1, at least 0 | held |

The crossing register is also cleared after 32 cycles at code 0, because at light load a stale value from a heavy load would send the next mean far above the load. In test mode the code follows test_code every cycle and test_cmp carries below. Leaving test mode loads the crossing register with the code, so the loop starts tracking from it.

The power stage is 255 units of four pfet_01v8_lvt in series (W 3.3 um, L 0.35 um each), grouped 1, 2, 4 ... 128. The stack keeps the leakage of the whole array to 5.9 uA at fast_hot while a unit still gives about 13.6 uA at slow_cold (3.48 mA full scale on the extracted array, from the benches/array.sp run listed under Design benches).

The start-up and step runs below show the tracking at work. In the step, the code climbs by one per cycle until VOUT falls below VREF_L, then by eight per cycle, and at the upward crossing it halves to the mean with the cleared register (156 and 0 give 78). From there it moves by one per cycle, and each later crossing takes the mean of the last two (63 and 78 give 70). The start-up plot comes from the `make main` run of 2026-12-23 on the tree of commit 5cccf78, and the step plot from the step bench of the CI run of commit 23b4fb9 (`make datasheet-plots`; the run of 1264ea1 gave the same figures), where the codes differ a little from the numbers above.

![Start-up at tt](doc/plots/startup_tt.png)

![Load step at tt](doc/plots/step_tt.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | supply | 1.1 V to 1.4 V, sources and n-well of the switch array |
| vin_ctrl | supply | joined to vin on the board, feeds the controller, comparators and drivers |
| vss | ground | |
| vout | output | 0.900 V rail, to the 100 nF capacitor |
| vtop | input | 0.945 V reference top, about 1 uA, also VREF_H |
| clk | input | 10 MHz |
| rst_n | input | asynchronous reset, active low, released synchronously |
| test_en | input | opens the loop, the code then follows test_code |
| test_code[7:0] | input | code applied while test_en is high |
| test_cmp | output | main comparator decision while test_en is high |

## Departures from the plan

| Item | Plan | Built | Reason |
|---|---|---|---|
| gate_driver | one inverter scaled with nf per group | one inverter cell, repeated 1, 1, 1, 1, 2, 3, 4 and 8 times on groups 0 to 7 | every drawn gate line crosses all 16 rows, so groups 4 and 5 need a copy more than one per 16 units to keep their edges within 8 ns at slow_cold on the extraction (note on the gate edges of the extracted array) |
| vin_ctrl decoupling | on-chip decoupling | 10 pF of MOS gate, and 100 pF through 5 Ohm as a damping branch | without the branch the supply's 1 nH rings after every clock edge and a loop run takes three times as long |
| sa_comparator input pair | about 12 um2 per device | 16 um2 (W 16 um, L 1 um) | 12 um2 leaves too little of the 2.5 mV offset target for the latch, and the supply current is 2.16 uA against 2 uA |
| dc and load benches | settle for at most 6 us | the code for each load is estimated open loop and preloaded through the test mode, and VOUT starts at the vref that the open-loop run reads | from a cleared register the loop needs about 2N cycles to find code N, and a rail started at the nominal vref hid a ladder fault (note on the dc bench start) |
| load bench | settle for at most 6 us | the 1 mA part runs 12 us and ripple is taken from 2 us to 12 us | the ripple must come from at least 10 us of the settled limit cycle (note on ripple) |
| dnl bench | error control with a breakpoint at each code edge | steps limited to 1 ns, a 25 ns cycle for a code that turns on group 3 or above and 15 ns for the rest, each code read from 4 ns to 1 ns ahead of the next edge | error control alone read midscale codes up to 1.37 LSB off, and error control with 1 ns breakpoints for 24 ns after each edge of group 4 and above still read 0.04 LSB more than the 1 ns limit and saved only 6% of the run time (note on the dnl testbench) |
| simulated array | the extraction | Magic's flat extraction less the 276 shorted dummy and spare devices and the 3,698 couplings under 0.1 fF (47 fF of 2,708 fF), written by `make extract` | the full extraction took 195 s on the nominal dnl run and this netlist 106 s, with no code current 0.001 LSB apart, and CI would otherwise pass 150 CPU-minutes (note on CI time). LVS still matches Magic's own extraction |
| controller synthesis in the flow | synthesised against the slow library | the stock flow maps to the platform's typical library, and every later step and every slack uses the slow and fast libraries | the stock flow has no setting for it, and the routed netlist keeps 72.2 ns of setup slack at the slow library and matches the RTL as transistors at slow_cold (note on the controller flow) |
| switch_array gate lines | one line per group in every row | a row carries the line of a group only up to its last unit of that group | full-width lines gave 4,029 fF of wiring and slow edges (note on the layout) |

## Design benches

These decks are not part of CI. benches/crossings.toml runs them, with the dc and step benches, at five crossings of the corners (`make crossings`), and doc/crossings.md holds every figure with its run. `make long-dc` runs the dc bench for 30 us at the three corners to check its window. The figures below are from the runs of 2026-12-23 named in doc/crossings.md, at the corner named beside each.

| Deck | What it checks | Last figures |
|---|---|---|
| benches/comparator_delay.sp | decision time at 1 mV overdrive and with one input at 0 V, comparator supply | 7.9 ns and 5.3 ns at slow_cold, 2.16 uA at tt (schematic) |
| benches/array.sp | full scale, leakage with every unit off, group edges | 3.48 mA at slow_cold, 5.9 uA at fast_hot, 7.78 ns at slow_cold (extracted array) |
| benches/cosim_smoke.sp | the d_cosim controller against its case table | every expected code printed |

## Tools

The project needs the `signoff` command, which judges every row of the specification against the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. The CI run of commit 1264ea1 ended `signoff run signoff/switch_array.toml` with "SIGNOFF PASS switch_array: 6 passed; not applicable: lef, rebuilt, goals" and `signoff run signoff/lovdropreg.toml` with "SIGNOFF PASS lovdropreg: 4 passed; not applicable: logic, liberty, arcs, reference, rebuilt".

Besides signoff, the build uses ngspice 45 with d_cosim, Verilator, xschem, Magic (the layout script), KLayout (the layout plot and the routed controller's DRC), Yosys, OpenSTA, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Icarus Verilog, GNU make, Python 3 with the pinned packages in requirements.txt, and the sky130A PDK under $PDK_ROOT.

## Commands

Each of these does its own set-up on a fresh machine (Python packages, netlists, the cosimulation library and the synthesised controller):

| Command | What it does |
|---|---|
| `make main` | start-up and the 2 mA step at tt, with plots of VOUT and the code in doc/plots |
| `make test` | controller testbenches in Icarus (RTL and gate netlist) and the script tests |
| `make layout` | the GDS of the switch array and of the gate driver in build/layout, from layout/switch_array.tcl and layout/gate_driver.tcl |
| `make layout-plot` | doc/plots/switch_array_layout.png and doc/plots/gate_driver_layout.png from those GDS files |
| `make extract` | the array's simulation netlist in build/extracted, from Magic's extraction of its GDS (signoff extracts the gate driver itself) |
| `make crossings` | the block, dc and step benches at the five corner crossings, outside CI |
| `make long-dc` | 30 us dc runs at the three corners, outside CI |
| `make model-typical` | the model's step, start-up and recovery runs on its built-in typical set |
| `make datasheet-plots` | the datasheet's plots: the model's start-up and, from the sign-off run in SIGNOFF_RUN (default build/signoff), the step at tt and the array's DNL |
| `make flow` | ldo_ctrl through the stock OpenROAD flow into build/flow, with its slacks and DRC |

CI (.ci/run) runs `make test`, then `signoff run signoff/switch_array.toml` and `signoff run signoff/lovdropreg.toml` on every corner and sample, and prints the CPU table, its wall and CPU time and signoff/pending.

## CPU time

The CPU time of each bench in the same CI run, from the elapsed time that ngspice reports at the end of each single-threaded run, against the plan's table:

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| startup | 3 | 9.8 | 12 |
| step | 3 | 10.5 | 20 |
| dc | 13 | 20.3 | 20 |
| load | 3 | 15.7 | 12 |
| iq | 1 | 4.7 | 5 |
| offset | 30 | 2.5 | 3 |
| dnl | 20 | 43.4 | 20 |
| benches of the regulator | 73 | 106.9 | 92 |
| dnl of the switch_array configuration | 3 | 6.9 | 8 for the whole configuration |

.ci/run printed "CI time: 22.9 minutes of wall time on 8 cores, 129.0 CPU-minutes (user and system of every step)": build 0.3, tests 0.8, the switch_array configuration 7.3 and the regulator's configuration 120.6 CPU-minutes. Both are inside CI's limits of 30 minutes and 150 CPU-minutes. The model, logic and flow benches and the three faults are in the regulator's 120.6 minutes but not in the table, because their ngspice runs happen inside their own commands. Their single runs while they were built took about 0.5 to 1 CPU-minute for each model corner, 0.2 for the logic bench and 6 to 7 for the flow bench. The cuts that brought CI inside its limits are in the note on CI time.

With the same stimulus the dnl bench has taken from 36.9 CPU-minutes (commit 439bf8f) to 52.6 (commit 55350ed), and whole CI runs from 122.0 to 140.6 CPU-minutes (commits 439bf8f and 4cc03ca, the latter adding only docs), which shows how much the machine's speed moves. The dnl bench is still at 2.2 times its line in this run, and the run of commit 23b4fb9 printed 21.8 minutes and 126.0 CPU-minutes. The margin to 150 CPU-minutes is under a tenth on a slow run, and the dnl bench is where the next cut must come from.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and the symbols of the leaf cells and ldo_top |
| spice/ | switch_array, power_stage, ldo_analog, ldo_top, the d_cosim wrapper of ldo_ctrl |
| layout/ | the Magic scripts of switch_array and gate_driver, the array's extraction configuration and the script of their plots |
| model/ | the real-number model: the plant and the loop around the controller RTL |
| flow/ | the OpenROAD flow's design configuration, constraints and script for ldo_ctrl |
| mk/ | the make rules of the model, logic and flow benches |
| rtl/ | ldo_ctrl and its cosimulation wrapper |
| benches/ | ngspice decks of the benches, board and pin models, the model's, logic and routed-netlist testbenches, the crossings configuration |
| scripts/ | synthesis, netlist conversion, DNL and plot scripts |
| tests/ | controller testbenches, script tests and their cases, planted faults |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| doc/ | datasheet, model description, design review, design notes, crossings, plots |
