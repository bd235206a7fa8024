# lovdropreg datasheet

lovdropreg is a digital low-dropout regulator for SKY130 that gives the always-on logic of a chip a 0.9 V rail from a 1.1 V to 1.4 V battery, at loads from 20 uA to 2 mA. It needs a 10 MHz clock, a 0.945 V reference top from the chip and a 100 nF capacitor off chip. Three clocked comparators read VOUT every 100 ns, and a controller of sky130_fd_sc_hd cells sets how many of 255 PMOS units conduct from VIN to VOUT. At each crossing of VOUT and VREF the code becomes the mean of the codes at the last two crossings (fast current tracking, as in "A 250 mV supply voltage digital low-dropout regulator using a fast current tracking scheme", ETRI Journal, section II-1), so the supply current lands on the load current instead of ringing around it.

FIGURES_NOTE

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

CHARACTERISTICS

## Supply current and area

SUPPLY_AREA

## Test mode

With test_en high the controller applies test_code[7:0] to the gate drivers at every clock edge, after a two-stage synchroniser, and test_cmp carries the main comparator's decision. The loop is open, so VOUT follows the array current into the load. This is how the array is characterised: the dnl bench holds VOUT at 0.9 V and steps test_code through all 256 codes. It is also how an integrator trims or checks a part on the tester (step test_code and read the current into vout, or hold a code and read test_cmp to find where VOUT crosses VREF). When test_en falls, the crossing register is loaded with the present code, so the loop starts tracking from it and the first mean starts from a sensible value. This also serves as a preload: holding a code near the expected load for a few cycles and then releasing test_en shortens the loop's search.

## Start-up and over-voltage recovery

After reset the code and the crossing register are zero and the code climbs by eight per cycle while VOUT is below VREF_L, so VOUT reaches 0.8775 V within STARTUP_MAX us at every corner. The first upward crossing of VREF takes the mean of the full code and the cleared register (about half scale), which at 20 uA is far more than the load, so VOUT passes VREF_H once. The over-voltage event sets the code to zero and clears the crossing register, and VOUT then discharges into the 20 uA load until it falls below VREF and the loop tracks again. This recovery is a single discharge that takes RECOVERY_RANGE at the three corners (real-number model, start-up at 20 uA recorded over 1.5 ms). A system that must not see VOUT above VREF_H at start-up can preload a code through the test mode, as the dc and load benches do.

STARTUP_PLOT

## Stability and start-up of analog blocks

The regulator has no feedback amplifier and no self-biased block. The loop is a clocked digital loop: the three comparators are StrongARM latches reset on every clock cycle, and the controller moves the code by the table above. Its behaviour is shown by the limit cycle (ripple), the load step (undershoot and settling) and the start-up, all on transistors at every corner. The reference ladder is a resistor divider from vtop with no active device, and no block needs a bias current or a start-up circuit.

## Curves

LOAD_STEP_PLOT

DNL_PLOT

![switch_array layout](plots/switch_array_layout.png)

The switch array as drawn by layout/switch_array.tcl (make layout-plot): 255 units and a spare in a 16 by 16 grid inside a ring of dummies, each group of two or more units point-symmetric about the centre.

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
