# lovdropreg datasheet

lovdropreg is a digital low-dropout regulator for SKY130 that gives the always-on logic of a chip a 0.9 V rail from a 1.1 V to 1.4 V battery, at loads from 20 uA to 2 mA. It needs a 10 MHz clock, a 0.945 V reference top from the chip and a 100 nF capacitor off chip. Four clocked comparators read VOUT every 100 ns, and a controller of sky130_fd_sc_hd cells sets how many of 255 PMOS units conduct from VIN to VOUT. At each crossing of VOUT and VREF the code becomes the mean of the codes at the last two crossings (fast current tracking, as in "A 250 mV supply voltage digital low-dropout regulator using a fast current tracking scheme", ETRI Journal, section II-1), so the supply current lands on the load current instead of ringing around it. When the load falls away, the code halves above VREF_U and a discharge sink holds VOUT down until it is back below VREF, so the rail returns within a few microseconds instead of coasting down through the load.

Every figure below comes from the CI run of commit f052aba on 2026-12-24 (`.ci/run` on a clean clone), unless it names another run. That run ended with SIGNOFF PASS for the drawn cells' configuration. The regulator's configuration ended with SIGNOFF OPEN, so the regulator is not signed off: every row that is built is met, and the five rows of the programmable output and forward body bias, which are not built yet, are open. Each figure says whether it comes from the extracted layout, the schematics or the real-number model. "Extracted" means the Magic extractions (capacitance only) of the switch array and the gate driver, with every other block from its schematic.

## Block diagram

```
 vtop 0.945 V ─┬──────────────────────────────────────────────────┐ VREF_H
          ref_ladder ─ vref_u 0.9075 V ────────────────┐          │
               ├────── vref 0.900 V ───┐               │          │
               └────── vref_l 0.8775 V ┼───────┐       │          │
 vout ──────────────────────┬──────────┼───────┼───────┼──────────┤
                      ┌─────┴────┐ ┌───┴───┐ ┌─┴──────┐ ┌┴───────┐
 clk ────────┬───────►│ main     │ │ low   │ │ upper  │ │ high   │  4 x sa_comparator
             │        └─ below ──┘ └ under ┘ └ upper ─┘ └ over ──┘
             │             └───────────┴────┬────┴──────────┘
             └──────────────► ldo_ctrl (sky130_fd_sc_hd on vin_ctrl) ◄─ rst_n, test_en, test_code[7:0]
                                      │ code[7:0]     │ sink         ─► test_cmp
                              gate_driver copies      discharge ──► vout (about 1 mA to vss)
                                      │ gate[7:0]
 vin ──────────────────► switch_array: 255 units in groups of 1, 2, 4 ... 128 ──► vout ──┬── 100 nF, 20 mOhm
                                                                                         └── load 20 uA to 2 mA
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vin | supply | 1.1 V to 1.4 V | sources and n-well of the switch array |
| vin_ctrl | supply | joined to vin on the board | controller, comparators, gate drivers and the sink's driver |
| vss | ground | 0 V | |
| vout | output | 0.900 V | regulated rail, to the capacitor off chip |
| vtop | input | 0.945 V, about 1 uA, source impedance at most 1 kOhm | reference top, also the over-voltage threshold VREF_H |
| clk | input | 10 MHz, vin_ctrl levels | comparators and controller |
| rst_n | input | vin_ctrl levels | asynchronous reset, active low, released synchronously |
| test_en | input | vin_ctrl levels, asynchronous | opens the loop: the code follows test_code; passes a two-flop synchroniser |
| test_code[7:0] | input | vin_ctrl levels | code applied while test_en is high, registered |
| test_cmp | output | vin_ctrl levels | main comparator decision (VOUT below VREF) while test_en is high, else low |

## Thresholds

The ladder divides vtop into 126 equal segments (7.5 mV each at 0.945 V), and every threshold moves with vtop.

| Threshold | Tap | At vtop 0.945 V | Comparator output | Action |
|---|---|---|---|---|
| VREF_H | vtop | 0.945 V | over | code 0, crossing register cleared, sink on |
| VREF_U | 121 | 0.9075 V | upper | code halved, sink on |
| VREF | 120 | 0.900 V | below | crossings, +1 and -1, sink off |
| VREF_L | 117 | 0.8775 V | under | code + 8 |

vtop feeds about 1 uA into the ladder and carries about 105 pF of MOS gate inside the IP. Up to 1 kOhm of source impedance moves the thresholds by the ladder's own current across it (about 1 mV at 1 kOhm): the dc error at 1 mA was 1.25 mV at tt, 1.09 mV at slow_cold and 1.53 mV at fast_hot, and the release overshoot at tt 11.15 mV, with vtop behind 1 kOhm (records outside CI, `make records-runs`, 2026-12-24).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN (battery, joined to vin_ctrl) | 1.1 | 1.2 | 1.4 | V |
| Ambient temperature | 0 | 27 | 70 | C |
| Load current | 0.02 | | 2 | mA |
| Clock frequency | | 10 | | MHz |
| vtop | | 0.945 | | V |
| vtop source impedance | | 0.1 | 1 | kOhm |
| Output capacitor (off chip) | | 100 | | nF |
| Capacitor ESR | | 20 | | mOhm |

The benches feed VIN through 0.2 Ohm and 1 nH, vtop through 100 Ohm and the clock through a kit clock buffer, and load VOUT with the capacitor and a current source with 100 ns edges.

## Characteristics

The rows of the specification, with their best, typical (tt) and worst figures over the three corners (tt: tt, 1.2 V, 27 C; slow_cold: ss, 1.1 V, 0 C, res and cap high; fast_hot: ff, 1.4 V, 70 C, res and cap low) or over the mismatch samples.

| Row | Condition | Min | Typ | Max | Limit | From |
|---|---|---|---|---|---|---|
| DC error at 1 mA | three corners | 0.41 mV | 0.41 mV | 0.58 mV | at most 15 mV | extracted |
| DC error at 1 mA, mismatch | tt, 10 samples | 0.28 mV | | 2.27 mV | at most 15 mV | extracted |
| Regulation, 20 uA, 1 mA and 2 mA | three corners | 0.27 mV | 0.52 mV | 0.64 mV | at most 15 mV | extracted |
| Main comparator offset, sigma | tt, 1.1 V, 30 samples | | 0.846 mV | | at most 3 mV | schematic |
| Undershoot, 20 uA to 2 mA in 100 ns | three corners | 25.9 mV | 30.3 mV | 37.4 mV | at most 60 mV | extracted |
| Settling to 5 mV after that step | three corners | 3.78 us | 3.78 us | 6.13 us | within 30 us | extracted |
| Release overshoot, 2 mA to 20 uA in 100 ns, above VOUT at 2 mA | three corners | 10.77 mV | 10.77 mV | 11.93 mV | at most 15 mV | extracted |
| Settling to 5 mV of the 20 uA value after that release | three corners | 0.94 us | 1.17 us | 1.67 us | within 30 us | extracted |
| Start-up from 0 V to 0.8775 V at 20 uA | three corners | 6.4 us | 10.5 us | 17.5 us | within 40 us | extracted |
| Start-up overshoot above 0.900 V, 20 uA | three corners | 8.08 mV | 8.22 mV | 9.23 mV | at most 15 mV | extracted |
| Array DNL, test mode, VIN 1.1 V, VOUT 0.9 V, carry codes | tt, 20 samples | 0.027 LSB | | 0.155 LSB | at most 0.5 LSB | extracted |
| Array monotonic, carry codes | tt, 20 samples | | every sample | | monotonic | extracted |
| Array DNL, nominal, all 256 codes, VIN 1.1 V | three corners | 0.018 LSB | 0.028 LSB | 0.054 LSB | at most 0.5 LSB | extracted |
| Quiescent current from vin_ctrl, settled at 20 uA | tt, 1.2 V | | 13.11 uA | | at most 30 uA | extracted array; controller as transistors from the kit's cell netlists, which carry no junction areas, so its share reads low |
| Undershoot, real-number model | three corners | 25.8 mV | 31.1 mV | 37.3 mV | at most 60 mV | model |
| Model against transistors, worst undershoot | | | 0.997 | | 0.8 to 1.2 | model and extracted |
| Current efficiency at 2 mA (stretch) | three corners | 99.35 % | 99.46 % | 99.51 % | at least 99 % | extracted |
| Ripple at 1 mA, 10 us of the limit cycle (stretch) | three corners | 0.77 mV | 0.80 mV | 1.70 mV | at most 2 mV | extracted |
| Controller checks in the loop, failures | | | 0 | | 0 | controller RTL in the model |
| Controller outputs unknown after reset | | | 0 | | 0 | gate netlist, Icarus |
| Routed controller outputs unknown after reset | | | 0 | | 0 | routed netlist, Icarus |
| Setup slack, ss_n40C_1v28, 5% derate, routed | | | 71.79 ns | | at least 50 ns | OpenROAD flow |
| Hold slack, ss_n40C_1v28 | | | 1.98 ns | | at least 0 | OpenROAD flow |
| Setup slack, ff_n40C_1v95 | | | 79.47 ns | | at least 0 | OpenROAD flow |
| Hold slack, ff_n40C_1v95 | | | 0.21 ns | | at least 0 | OpenROAD flow |
| Routing and DRC violations of the routed controller | | | 0 | | 0 | OpenROAD flow, KLayout |
| VOUT rise after a 2 mA to 20 uA ramp | | | 0.10 mV | | at most 15 mV | controller RTL, behavioural plant |
| Output at the 0.870, 0.840 and 0.810 V settings | | | | | | not built |
| Forward body bias of the array | | | | | | not built |

The routed controller also ran as transistors at slow_cold through its longest paths and the new cases and matched the RTL in all 34 cycles. The drawn cells' own sign-off (DRC, LVS and the array's DNL at three corners on the extracted array and drivers) found no DRC error in KLayout or Magic, an LVS match of 1,020 devices for the array and of 2 devices for the gate driver, and the DNL met (0.054 LSB at worst).

Outside CI the release was also run over ten mismatch samples at tt (overshoot 8.0 mV to 14.17 mV, settling 0.89 us to 1.68 us, ripple at 2 mA at most 2.62 mV), a partial release from 2 mA to 1 mA at slow_cold (peak 8.81 mV, dip 2.57 mV), and the dc bench with the routed controller as transistors (0.24 mV at slow_cold, 0.62 mV at fast_hot), all by `make records-runs` on 2026-12-24. At two of the five corner crossings, fast_cold and fast_passives_high, the rail stays 6.5 mV to 7 mV above VREF after the release and coasts down through the 20 uA load, which at fast_cold takes 13.8 us to settle (doc/crossings.md).

| Model figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| undershoot | 31.07 mV | 37.33 mV | 25.84 mV |
| transistors' undershoot | 30.32 mV | 37.42 mV | 25.88 mV |
| release overshoot | 10.42 mV | 12.88 mV | 10.87 mV |
| transistors' release overshoot | 10.77 mV | 11.93 mV | 10.88 mV |
| start-up | 10.41 us | 17.47 us | 6.41 us |
| transistors' start-up | 10.46 us | 17.55 us | 6.44 us |
| start-up overshoot | 8.13 mV | 7.56 mV | 8.96 mV |
| transistors' start-up overshoot | 8.22 mV | 8.08 mV | 9.23 mV |
| start-up record at 20 uA, inside VREF +- 15 mV for good from | 10.51 us | 17.75 us | 6.46 us |

The model and its parameters are described in doc/model.md.

## Supply current and area

| Item | Figure | From |
|---|---|---|
| Quiescent current (controller, four comparators, drivers), tt, 1.2 V, 10 MHz, 20 uA | 13.11 uA | extracted array; controller as transistors from the kit's cell netlists, which carry no junction areas, so its share reads low |
| One comparator at 10 MHz | 2.72 uA at tt, 2.84 uA at slow_cold, 2.72 uA at fast_hot | schematic, `make records-runs`, 2026-12-24 |
| Discharge sink on, VOUT 0.9 V | 0.98 mA at slow_cold, 1.43 mA at tt, 2.25 mA at fast_hot | schematic (note on the discharge sink) |
| Discharge sink off, leakage and driver | under 25 nA at fast_hot | schematic (note on the discharge sink) |
| Array leakage, every unit off | 0.07 uA at tt, 0.001 uA at slow_cold, 5.2 uA at fast_hot (VIN 1.1 V) | extracted |
| LSB at VOUT 0.9 V, VIN 1.1 V | 16.3 uA at tt, 13.7 uA at slow_cold, 18.1 uA at fast_hot | extracted |
| Full scale at VOUT 0.9 V, VIN 1.1 V | 4.17 mA at tt, 3.48 mA at slow_cold, 4.61 mA at fast_hot | extracted |
| Switch array area with its ring of dummies | 9,006 um2 (95.2 um by 94.6 um) | layout |
| Gate driver cell | 13.98 um2 (2.2 um by 6.3 um), 21 copies 294 um2 | layout |
| Ladder decoupling | 35,000 um2 of MOS gate | schematic |

The array figures come from the CI run of commit 1264ea1 (2026-12-23) on the same array and drivers. The clock buffer that feeds clk belongs to the chip's clock tree and is not counted. The ladder, comparators and sink are not drawn yet, the driver copies are not placed (no top-level layout exists), and the controller is placed and routed by the flow bench only to time it, so the array and the driver cell are the only drawn area. The ladder's decoupling will dominate the core's area once it is drawn.

## Test mode

With test_en high the controller applies test_code[7:0] to the gate drivers, and test_cmp carries the main comparator's decision. test_en passes a two-flop synchroniser and test_code is registered, so test_en may change at any time, and a new test_code reaches the code register one cycle after it is sampled. The loop is open, so VOUT follows the array current into the load, and the sink is off. This is how the array is characterised: the dnl bench holds VOUT at 0.9 V and steps test_code through the codes. It is also how an integrator trims or checks a part on the tester (step test_code and read the current into vout, or hold a code and read test_cmp to find where VOUT crosses VREF). When test_en falls, the crossing register is loaded with the present code, so the loop starts tracking from it and the first mean starts from a sensible value. This also serves as a preload: holding a code near the expected load for a few cycles and then releasing test_en shortens the loop's search.

## Start-up and load release

After reset the code and the crossing register are zero and the code climbs by eight per cycle while VOUT is below VREF_L, so VOUT reaches 0.8775 V within 17.5 us at every corner. At the first exit from under after reset the code is quartered once, from full scale to about 63, which is close to a light load. VOUT then rises past VREF, and if it passes VREF_U the code halves and the sink pulls it back below VREF. The start-up peaks 8.1 mV to 9.2 mV above 0.900 V at the three corners and never reaches VREF_H. The real-number model's 1.5 ms start-up record at 20 uA is inside VREF +- 15 mV for good from 17.8 us after reset at worst.

When the load falls, VOUT rises until upper fires, one segment (7.5 mV) above VREF. The code halves, the crossing register takes the halved code and the sink turns on. The sink stays on, and the code does not rise, until the main comparator reports VOUT below VREF, and upper is ignored for the two cycles after a halving, so a partial release halves only as often as it needs. From 2 mA to 20 uA the peak is 10.8 mV to 11.9 mV above the 2 mA value, and VOUT is back within 5 mV of its 20 uA value within 1.7 us. The sink is off in steady state, because VREF_U lies above the limit cycle.

![Start-up at tt](plots/startup_tt.png)

The start-up from 0 V at 20 uA at tt on transistors with the extracted array, from the startup bench of the CI run of commit f052aba (`make datasheet-plots SIGNOFF_RUN=...` on that run's build/signoff).

![Load release at tt](plots/release_tt.png)

The release from 2 mA to 20 uA at tt, from the step bench of the same run.

![Start-up record, model](plots/model_startup_record.png)

The real-number model's start-up at 20 uA on its built-in typical set (`make datasheet-plots`, which runs `make model-trace`, on the tree of commit f052aba, 2026-12-24): the code climbs by eight to full scale, is quartered at the exit from under, and the loop tracks from there.

## Stability and start-up of analog blocks

The regulator has no feedback amplifier and no self-biased block. The loop is a clocked digital loop: the four comparators are double-tail latches reset on every clock cycle, and the controller moves the code by the table above. Its behaviour is shown by the limit cycle (ripple), the load step and release (undershoot, overshoot and settling) and the start-up, all on transistors at every corner. The reference ladder is a resistor divider from vtop with no active device, and no block needs a bias current or a start-up circuit.

## Curves

![Load step at tt](plots/step_tt.png)

The 20 uA to 2 mA step at tt on transistors with the extracted array, from the step bench of the CI run of commit f052aba. The code climbs by one per cycle until VOUT falls below VREF_L, then by eight, and at the upward crossing it takes the mean with the cleared register.

![Code currents and DNL](plots/array_dnl.png)

The 256 code currents and their DNL at VIN 1.1 V and VOUT 0.9 V on the extracted array at the three corners, nominal, from the switch array configuration's dnl bench in the same CI run. The largest steps sit at the midscale code 128 and at codes 64 and 192, where the large groups change.

![switch_array layout](plots/switch_array_layout.png)

The switch array as drawn by layout/switch_array.tcl (make layout-plot): 255 units and a spare in a 16 by 16 grid inside a ring of dummies, each group of two or more units point-symmetric about the centre.

![gate_driver layout](plots/gate_driver_layout.png)

The gate driver as drawn by layout/gate_driver.tcl (make layout-plot): the nfet (W 1 um) below and the pfet (W 3 um) above one poly gate, vss along the bottom and vdd along the top in metal1, the input and output on metal1 pads between them.

## Checks not made

No antenna or density check was run on the drawn cells, the drawn cells' own DNL row runs at nominal only (mismatch is taken on the carry codes in the regulator's configuration), and the routed controller has no LVS, only its simulation against the RTL. The ladder, comparators and sink have no layout, so their rows come from schematics.

## Integration

| View | File |
|---|---|
| symbols | xschem/ldo_top.sym and the leaf cells' symbols |
| top netlist | spice/ldo_top.spice (ldo_analog and the synthesised controller as transistors) |
| leaf schematics | xschem/*.sch |
| switch array and gate driver layout | layout/switch_array.tcl and layout/gate_driver.tcl (make layout) |
| controller RTL | rtl/ldo_ctrl.sv |
| real-number model | model/ |

Join vin and vin_ctrl on the board, close to the package pins, and place the 100 nF capacitor with at most 20 mOhm ESR. Feed vtop from a source of at most 1 kOhm. Drive clk from the chip's clock tree at 10 MHz and rst_n low until the clock runs. Keep test_en low in the application. The controller, comparators, drivers and the sink's driver run from vin_ctrl, so their current shows at that pin when it is supplied apart from vin on a tester; the sink's own current flows from vout to vss.
