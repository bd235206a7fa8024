# lovdropreg

lovdropreg is a digital low-dropout regulator for SKY130. It gives the always-on logic of a chip a 0.9 V rail from a 1.1 V to 1.4 V battery, for loads from 20 uA to 2 mA, with a 100 nF capacitor off chip. Three clocked comparators watch VOUT every 100 ns and a small controller in sky130_fd_sc_hd cells sets how many of 255 PMOS switch units conduct from VIN to VOUT.

The controller uses fast current tracking, as in "A 250 mV supply voltage digital low-dropout regulator using a fast current tracking scheme" (section II-1). At each crossing of VOUT and VREF the 8-bit code becomes the mean of the codes at the last two crossings, so the supply current lands on the load current instead of ringing around it. Below VREF_L the code climbs by eight per cycle, above VREF_H it drops to zero, and between crossings it moves by one.

This release is the whole regulator as first-cut transistors, regulating at the typical corner with the controller in the loop. Corners, mismatch closure, the drawn switch array, the real-number model, the logic bench, the controller flow and the datasheet come next.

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

The power stage is 255 units of four pfet_01v8_lvt in series (W 3.3 um, L 0.35 um each), grouped 1, 2, 4 ... 128. The stack keeps the leakage of the whole array at fast_hot within a few microamperes while a unit still gives about 12 uA at slow_cold.

The start-up and step runs below show the tracking at work. In the step, the code climbs by one per cycle until VOUT falls below VREF_L, then by eight per cycle, and at the upward crossing it halves to the mean with the cleared register (168 and 0 give 84). From there it moves by one per cycle, and each later crossing takes the mean of the last two.

![Start-up at tt](doc/plots/startup_tt.png)

![Load step at tt](doc/plots/step_tt.png)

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

## Results

RESULTS_TABLE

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

CPU_TABLE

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
