# lovdropreg

lovdropreg is a digital low-dropout regulator for SKY130. It gives the always-on logic of a chip a 0.9 V rail from a 1.1 V to 1.4 V battery, for loads from 20 uA to 2 mA, with a 100 nF capacitor off chip. Three clocked comparators watch VOUT every 100 ns and a small controller in sky130_fd_sc_hd cells sets how many of 255 PMOS switch units conduct from VIN to VOUT.

The controller uses fast current tracking, as in "A 250 mV supply voltage digital low-dropout regulator using a fast current tracking scheme" (ETRI Journal, section II-1). At each crossing of VOUT and VREF the 8-bit code becomes the mean of the codes at the last two crossings, so the supply current lands on the load current instead of ringing around it. Below VREF_L the code climbs by eight per cycle, above VREF_H it drops to zero, and between crossings it moves by one.

This release is the whole regulator as first-cut transistors with the controller in the loop. It regulates at tt and at both corner extremes. The drawn switch array, the real-number model, the logic bench, the controller flow, the planted faults and the datasheet come next.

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
                              gate_driver copies per binary group
                                      │ gate[7:0]
 vin ──────────────────► switch_array: 255 units in groups of 1, 2, 4 ... 128 ──► vout ──┬── 100 nF, 20 mOhm
                                                                                         └── load 20 uA to 2 mA
```

| Block | View | Contents |
|---|---|---|
| ref_ladder | xschem/ref_ladder.sch | 42 equal res_high_po segments, 5,500 um2 of nfet_01v8_lvt gate on each tap |
| sa_comparator | xschem/sa_comparator.sch | StrongARM with nfet_01v8_lvt inputs and a NAND SR latch |
| gate_driver | xschem/gate_driver.sch | inverter on vin_ctrl, copies in parallel on the larger groups |
| switch_unit | xschem/switch_unit.sch | four pfet_01v8_lvt in series, W 3.3 um, L 0.35 um |
| switch_array | spice/switch_array.spice | 255 unit instances in groups of 1 to 128 |
| ldo_analog | spice/ldo_analog.spice | ladder, comparators, drivers, array, damped vin_ctrl decoupling |
| ldo_ctrl | rtl/ldo_ctrl.sv | controller with its test mode |
| ldo_top | spice/ldo_top.spice | ldo_analog and the synthesised ldo_ctrl as transistors |

## Results

Every figure below comes from the CI run of commit 5cccf78 on 2026-12-23 (`.ci/run` on a clean clone, `signoff run signoff/lovdropreg.toml`), which ended with SIGNOFF OPEN. All transistor figures are from the schematics with estimated wire loads. Nothing is drawn or extracted yet, so the array rows, which the specification states on the extracted layout, stand on the schematic for now. "Worst" is the worst corner or sample.

| Row | Worst figure | Limit | Where | Status |
|---|---|---|---|---|
| regulation_typical | 1.22 mV | at most 15 mV | tt | met |
| regulation | 1.58 mV | at most 15 mV | fast_hot (tt 1.22, slow_cold 1.22) | met |
| dc_error | 0.99 mV | at most 15 mV | tt (slow_cold 0.59, fast_hot 0.53) | met |
| dc_error_mismatch | 3.44 mV | at most 15 mV | tt, sample 10 of 10 | met |
| comparator_offset | 2.20 mV sigma | at most 3 mV | tt, 1.1 V, 30 samples | met |
| undershoot | 37.2 mV | at most 60 mV | slow_cold (fast_hot 25.3) | met |
| settling | 10.5 us | within 30 us | slow_cold (fast_hot 2.9) | met |
| startup | 18.1 us | within 40 us | slow_cold (fast_hot 6.7) | met |
| array_dnl | 0.209 LSB | at most 0.5 LSB | tt, 1.1 V, sample 8 of 20 | met on the schematic |
| array_monotonic | 1 | 1 | tt, 1.1 V, all 20 samples | met on the schematic |
| quiescent | 8.68 uA | at most 30 uA | tt | met |
| falling_load_rise (project row) | 0.10 mV | at most 15 mV | controller RTL | met |
| ripple (stretch) | 3.44 mV | at most 2 mV | slow_cold (tt 2.58) | missed |
| efficiency (stretch) | 99.50 % | at least 99 % | fast_hot | met |
| model_undershoot, model_agreement | | | | pending, the model is not built |
| logic_bench, logic_reset | | | | pending, the logic bench is not built |
| logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast, logic_routed | | | | pending, the flow is not built |

The other open parts are listed in signoff/pending: the drawing of switch_array and the four planted faults.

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

The power stage is 255 units of four pfet_01v8_lvt in series (W 3.3 um, L 0.35 um each), grouped 1, 2, 4 ... 128. The stack keeps the leakage of the whole array to 5.9 uA at fast_hot while a unit still gives about 13 uA at slow_cold (3.34 mA full scale, from the benches/array.sp runs of 2026-12-23 listed under Design benches).

The start-up and step runs below show the tracking at work. In the step, the code climbs by one per cycle until VOUT falls below VREF_L, then by eight per cycle, and at the upward crossing it halves to the mean with the cleared register (156 and 0 give 78). From there it moves by one per cycle, and each later crossing takes the mean of the last two (63 and 78 give 70). The plots come from the `make main` run of 2026-12-23 on the tree of commit 5cccf78.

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
| gate_driver | one inverter scaled with nf per group | one inverter cell, repeated 1, 1, 1, 1, 1, 2, 4 and 8 times on groups 0 to 7 | one copy per 16 units keeps every group edge under 7.5 ns at slow_cold |
| vin_ctrl decoupling | on-chip decoupling | 10 pF of MOS gate, and 100 pF through 5 Ohm as a damping branch | without the branch the supply's 1 nH rings after every clock edge and a loop run takes three times as long |
| sa_comparator input pair | about 12 um2 per device | 16 um2 (W 16 um, L 1 um) | 12 um2 leaves too little of the 2.5 mV offset target for the latch, and the supply current is 2.16 uA against 2 uA |
| dc and load benches | settle for at most 6 us | the code for each load is estimated open loop and preloaded through the test mode | from a cleared register the loop needs about 2N cycles to find code N |

## Design benches

These decks are run by hand with `signoff sim` from a scratch configuration that adds them as benches. They are not part of CI. The figures are from their runs of 2026-12-23 on the present cells, at the corner named beside each.

| Deck | What it checks | Last figures |
|---|---|---|
| benches/comparator_delay.sp | decision time at 1 mV overdrive and with one input at 0 V, comparator supply | 7.9 ns and 5.3 ns at slow_cold, 2.16 uA at tt |
| benches/array.sp | full scale, leakage with every unit off, group edges | 3.34 mA at slow_cold, 5.9 uA at fast_hot, 7.4 ns at slow_cold |
| benches/cosim_smoke.sp | the d_cosim controller against its case table | every expected code printed |

## Tools

The project needs the `signoff` command, which judges every row of the specification against the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. This release ends with SIGNOFF OPEN, because the rows in signoff/pending are not met or not built yet.

Besides signoff, the build uses ngspice 45 with d_cosim, Verilator, xschem, Yosys, OpenSTA, Icarus Verilog, GNU make, Python 3 with the packages in requirements.txt, and the sky130A PDK under $PDK_ROOT.

## Commands

Each of these does its own set-up on a fresh machine (Python packages, netlists, the cosimulation library and the synthesised controller):

| Command | What it does |
|---|---|
| `make main` | start-up and the 2 mA step at tt, with plots of VOUT and the code in doc/plots |
| `make test` | controller testbenches in Icarus (RTL and gate netlist) and the script tests |

CI (.ci/run) runs `make test` and then `signoff run signoff/lovdropreg.toml` on every corner and sample, and prints signoff/pending.

## CPU time

The CPU time of each bench in the same CI run, from the elapsed time that ngspice reports at the end of each single-threaded run, against the plan's table:

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| startup | 3 | 9.2 | 12 |
| step | 3 | 17.5 | 16 |
| dc | 13 | 17.1 | 20 |
| load | 3 | 9.1 | 14 |
| iq | 1 | 4.1 | 5 |
| offset | 30 | 1.9 | 3 |
| dnl | 20 | 45.0 | 30 |
| benches in all | 73 | 103.9 | 100 |

The build took 0.2 CPU-minutes and the tests 0.4. The whole sign-off took 96 CPU-minutes of user time (bash's time of the signoff command and its children), which is less than the benches' sum. ngspice's figure is elapsed time, so it counts any time a run waited for a core. The dnl line is over its allotment by half, and the step line by a tenth. The plan gives the parts still to come (model, logic, flow and faults) 43 CPU-minutes, which would bring the whole of CI to about 140 CPU-minutes, inside the plan's ceiling of 150.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells |
| spice/ | switch_array, ldo_analog, ldo_top, the d_cosim wrapper of ldo_ctrl |
| rtl/ | ldo_ctrl and its cosimulation wrapper |
| benches/ | ngspice decks of the benches, board and pin models |
| scripts/ | synthesis, netlist conversion, DNL and plot scripts |
| tests/ | controller testbenches, script tests and their cases |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| doc/ | design review, design notes, plots |
