# lovdropreg datasheet

lovdropreg is a digital low-dropout regulator for SKY130 that gives the always-on logic of a chip a 0.9 V rail from a 1.1 V to 1.4 V battery, at loads from 20 uA to 2 mA. It needs a 10 MHz clock, a 0.945 V reference top from the chip and a 100 nF capacitor off chip. Three clocked comparators read VOUT every 100 ns, and a controller of sky130_fd_sc_hd cells sets how many of 255 PMOS units conduct from VIN to VOUT. At each crossing of VOUT and VREF the code becomes the mean of the codes at the last two crossings (fast current tracking, as in "A 250 mV supply voltage digital low-dropout regulator using a fast current tracking scheme", ETRI Journal, section II-1), so the supply current lands on the load current instead of ringing around it.

Every figure below comes from the CI run of commit 23b4fb9 on 2026-12-23 (`.ci/run` on a clean clone), unless it names another run. That run ended with SIGNOFF PASS for the regulator's configuration and for the drawn cells' own, and the final CI run, of commit 1264ea1, gave every figure the same with the same verdicts. Each figure says whether it comes from the extracted layout, the schematics or the real-number model. "Extracted" means the Magic extractions (capacitance only) of the switch array and the gate driver, with every other block from its schematic.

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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.1 V to 1.4 V | sources and n-well of the switch array |
| vin_ctrl | supply | joined to vin on the board | controller, comparators and gate drivers |
| vss | ground | 0 V | |
| vout | output | 0.900 V | regulated rail, to the capacitor off chip |
| vtop | input | 0.945 V, about 1 uA | reference top, also the over-voltage threshold VREF_H |
| clk | input | 10 MHz, vin_ctrl levels | comparators and controller |
| rst_n | input | vin_ctrl levels | asynchronous reset, active low, released synchronously |
| test_en | input | vin_ctrl levels | opens the loop: the code follows test_code |
| test_code[7:0] | input | vin_ctrl levels | code applied while test_en is high |
| test_cmp | output | vin_ctrl levels | main comparator decision (VOUT below VREF) while test_en is high, else low |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN (battery, joined to vin_ctrl) | 1.1 | 1.2 | 1.4 | V |
| Ambient temperature | 0 | 27 | 70 | C |
| Load current | 0.02 | | 2 | mA |
| Clock frequency | | 10 | | MHz |
| vtop | | 0.945 | | V |
| Output capacitor (off chip) | | 100 | | nF |
| Capacitor ESR | | 20 | | mOhm |

The benches feed VIN through 0.2 Ohm and 1 nH, vtop through 100 Ohm and the clock through a kit clock buffer, and load VOUT with the capacitor and a current source with 100 ns edges.

## Characteristics

The rows of the specification, with their worst, typical (tt) and best figures over the three corners (tt: tt, 1.2 V, 27 C; slow_cold: ss, 1.1 V, 0 C, res and cap high; fast_hot: ff, 1.4 V, 70 C, res and cap low) or over the mismatch samples.

| Row | Condition | Min | Typ | Max | Limit | From |
|---|---|---|---|---|---|---|
| DC error at 1 mA | three corners | 0.37 mV | 0.72 mV | 0.76 mV | at most 15 mV | extracted |
| DC error at 1 mA, mismatch | tt, 10 samples | 0.54 mV | | 3.69 mV | at most 15 mV | extracted |
| Regulation, 20 uA, 1 mA and 2 mA | three corners | 0.44 mV | 0.44 mV | 2.72 mV | at most 15 mV | extracted |
| Main comparator offset, sigma | tt, 1.1 V, 30 samples | | 2.20 mV | | at most 3 mV | schematic |
| Undershoot, 20 uA to 2 mA in 100 ns | three corners | 24.9 mV | 28.9 mV | 37.2 mV | at most 60 mV | extracted |
| Settling to 5 mV after that step | three corners | 2.9 us | 3.8 us | 6.2 us | within 30 us | extracted |
| Start-up from 0 V to 0.8775 V at 20 uA | three corners | 6.4 us | 10.5 us | 17.5 us | within 40 us | extracted |
| Array DNL, test mode, VIN 1.1 V, VOUT 0.9 V | tt, 20 samples | 0.032 LSB | | 0.191 LSB | at most 0.5 LSB | extracted |
| Array monotonic | tt, 20 samples | | every sample | | monotonic | extracted |
| Array DNL, nominal, VIN 1.1 V | three corners | 0.018 LSB | 0.027 LSB | 0.051 LSB | at most 0.5 LSB | extracted |
| Quiescent current from vin_ctrl, settled at 20 uA | tt, 1.2 V | | 8.68 uA | | at most 30 uA | extracted array, controller as transistors |
| Undershoot, real-number model | three corners | 25.9 mV | 30.4 mV | 37.1 mV | at most 60 mV | model |
| Model against transistors, worst undershoot | | | 0.998 | | 0.8 to 1.2 | model and extracted |
| Current efficiency at 2 mA (stretch) | three corners | 99.43 % | 99.56 % | 99.66 % | at least 99 % | extracted |
| Ripple at 1 mA, 10 us of the limit cycle (stretch) | three corners | 0.53 mV | 1.21 mV | 1.58 mV | at most 2 mV | extracted |
| Controller checks in the loop, failures | | | 0 | | 0 | controller RTL in the model |
| Controller outputs unknown after reset | | | 0 | | 0 | gate netlist, Icarus |
| Setup slack, ss_n40C_1v28, 5% derate, routed | | | 72.2 ns | | at least 50 ns | OpenROAD flow |
| Hold slack, ss_n40C_1v28 | | | 2.00 ns | | at least 0 | OpenROAD flow |
| Setup slack, ff_n40C_1v95 | | | 79.1 ns | | at least 0 | OpenROAD flow |
| Hold slack, ff_n40C_1v95 | | | 0.21 ns | | at least 0 | OpenROAD flow |
| Routing and DRC violations of the routed controller | | | 0 | | 0 | OpenROAD flow, KLayout |
| VOUT rise after a 2 mA to 20 uA ramp | | | 0.10 mV | | at most 15 mV | controller RTL, behavioural plant |

The routed controller also ran as transistors at slow_cold through its longest paths and matched the RTL in all 27 cycles. The drawn cells' own sign-off (DRC, LVS and the array's DNL at three corners on the extracted array and drivers) found no DRC error in KLayout or Magic, an LVS match of 1,020 devices for the array and of 2 devices for the gate driver, and the DNL met (0.051 LSB at worst). No row of the specification is open.

| Model figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| undershoot | 30.43 mV | 37.14 mV | 25.86 mV |
| transistors' undershoot | 28.87 mV | 37.21 mV | 24.89 mV |
| start-up | 10.41 us | 17.47 us | 6.41 us |
| transistors' start-up | 10.46 us | 17.55 us | 6.44 us |
| over-voltage recovery at 20 uA | 164.4 us | 156.4 us | 271.1 us |

The model and its parameters are described in doc/model.md.

## Supply current and area

| Item | Figure | From |
|---|---|---|
| Quiescent current (controller, comparators, drivers), tt, 1.2 V, 10 MHz, 20 uA | 8.68 uA | extracted array, controller as transistors |
| Array leakage, every unit off | 0.07 uA at tt, 0.001 uA at slow_cold, 5.2 uA at fast_hot (VIN 1.1 V) | extracted |
| LSB at VOUT 0.9 V, VIN 1.1 V | 16.3 uA at tt, 13.7 uA at slow_cold, 18.1 uA at fast_hot | extracted |
| Full scale at VOUT 0.9 V, VIN 1.1 V | 4.17 mA at tt, 3.48 mA at slow_cold, 4.61 mA at fast_hot | extracted |
| Switch array area with its ring of dummies | 9,006 um2 (95.2 um by 94.6 um) | layout |
| Gate driver cell | 13.98 um2 (2.2 um by 6.3 um), 21 copies 294 um2 | layout |

The clock buffer that feeds clk belongs to the chip's clock tree and is not counted. The ladder and comparators are not drawn yet, the driver copies are not placed (no top-level layout exists), and the controller is placed and routed by the flow bench only to time it, so the array and the driver cell are the only drawn area.

## Test mode

With test_en high the controller applies test_code[7:0] to the gate drivers at every clock edge, after a two-stage synchroniser, and test_cmp carries the main comparator's decision. The loop is open, so VOUT follows the array current into the load. This is how the array is characterised: the dnl bench holds VOUT at 0.9 V and steps test_code through all 256 codes. It is also how an integrator trims or checks a part on the tester (step test_code and read the current into vout, or hold a code and read test_cmp to find where VOUT crosses VREF). When test_en falls, the crossing register is loaded with the present code, so the loop starts tracking from it and the first mean starts from a sensible value. This also serves as a preload: holding a code near the expected load for a few cycles and then releasing test_en shortens the loop's search.

## Start-up and over-voltage recovery

After reset the code and the crossing register are zero and the code climbs by eight per cycle while VOUT is below VREF_L, so VOUT reaches 0.8775 V within 17.5 us at every corner. The first upward crossing of VREF takes the mean of the full code and the cleared register (about half scale), which at 20 uA is far more than the load, so VOUT passes VREF_H once. The over-voltage event sets the code to zero and clears the crossing register, and VOUT then discharges into the 20 uA load until it falls below VREF and the loop tracks again. This recovery is a single discharge that takes 156 us to 271 us at the three corners (real-number model, start-up at 20 uA recorded over 1.5 ms). A system that must not see VOUT above VREF_H at start-up can preload a code through the test mode, as the dc and load benches do.

![Start-up with its over-voltage recovery, model](plots/model_startup_recovery.png)

The real-number model's start-up at 20 uA on its built-in typical set (`make datasheet-plots`, which runs `make model-trace`): the code climbs by eight to full scale, the first crossing takes the mean with the cleared register, VOUT passes VREF_H, the code drops to zero and VOUT discharges for about 160 us before the loop tracks again.

## Stability and start-up of analog blocks

The regulator has no feedback amplifier and no self-biased block. The loop is a clocked digital loop: the three comparators are StrongARM latches reset on every clock cycle, and the controller moves the code by the table above. Its behaviour is shown by the limit cycle (ripple), the load step (undershoot and settling) and the start-up, all on transistors at every corner. The reference ladder is a resistor divider from vtop with no active device, and no block needs a bias current or a start-up circuit.

## Curves

![Load step at tt](plots/step_tt.png)

The 20 uA to 2 mA step at tt on transistors with the extracted array, from the step bench of the CI run of commit 23b4fb9 (`make datasheet-plots SIGNOFF_RUN=...` on that run's build/signoff). The code climbs by one per cycle until VOUT falls below VREF_L, then by eight, and at the upward crossing it takes the mean with the cleared register.

![Code currents and DNL](plots/array_dnl.png)

The 256 code currents and their DNL at VIN 1.1 V and VOUT 0.9 V on the extracted array at the three corners, nominal, from the switch array configuration's dnl bench in the same CI run. The largest steps sit at the midscale code 128 and at codes 64 and 192, where the large groups change.

![switch_array layout](plots/switch_array_layout.png)

The switch array as drawn by layout/switch_array.tcl (make layout-plot): 255 units and a spare in a 16 by 16 grid inside a ring of dummies, each group of two or more units point-symmetric about the centre.

![gate_driver layout](plots/gate_driver_layout.png)

The gate driver as drawn by layout/gate_driver.tcl (make layout-plot): the nfet (W 1 um) below and the pfet (W 3 um) above one poly gate, vss along the bottom and vdd along the top in metal1, the input and output on metal1 pads between them.

## Integration

| View | File |
|---|---|
| symbols | xschem/ldo_top.sym and the leaf cells' symbols |
| top netlist | spice/ldo_top.spice (ldo_analog and the synthesised controller as transistors) |
| leaf schematics | xschem/*.sch |
| switch array layout | layout/switch_array.tcl (make layout) |
| controller RTL | rtl/ldo_ctrl.sv |
| real-number model | model/ |

Join vin and vin_ctrl on the board, close to the package pins, and place the 100 nF capacitor with at most 20 mOhm ESR. Drive clk from the chip's clock tree at 10 MHz and rst_n low until the clock runs. Keep test_en low in the application. The controller, comparators and drivers run from vin_ctrl, so their current shows at that pin when it is supplied apart from vin on a tester.
