# lovdropreg

lovdropreg is a digital low-dropout regulator for SKY130. It gives the always-on logic of a chip a 0.9 V rail from a 1.1 V to 1.4 V battery, for loads from 20 uA to 2 mA, with a 100 nF capacitor off chip. Four clocked comparators watch VOUT every 100 ns, and a small controller in sky130_fd_sc_hd cells sets how many of 255 PMOS switch units conduct from VIN to VOUT and when a discharge sink pulls VOUT down.

The controller uses fast current tracking, as in "A 250 mV supply voltage digital low-dropout regulator using a fast current tracking scheme" (ETRI Journal, section II-1). At each crossing of VOUT and VREF the 8-bit code becomes the mean of the codes at the last two crossings, so the supply current lands on the load current instead of ringing around it. Below VREF_L the code climbs by eight per cycle, above VREF_H it drops to zero, and between crossings it moves by one. A fast way down handles a falling load: above VREF_U, 7.5 mV over VREF, the code halves and the sink holds VOUT down until it is back below VREF.

This release is the whole regulator as first-cut transistors with the controller in the loop, the switch array and its gate driver drawn and extracted, a real-number model with its parameters from block runs at each corner, a self-checking logic testbench and reset test of the controller, and the controller through the kit's stock OpenROAD flow. doc/datasheet.md is the datasheet. The drawn cells' configuration ends with SIGNOFF PASS. The regulator's configuration ends with SIGNOFF OPEN, so it is not signed off: every row of the specification that is built is met, and the five rows of the programmable output and of forward body bias, which are not built yet, stand open in signoff/pending (see Results).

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

| Block | View | Contents |
|---|---|---|
| ref_ladder | xschem/ref_ladder.sch | 126 equal res_high_po segments of about 7.5 kOhm, taps 117, 120 and 121 brought out, 300 nfet_01v8_lvt gates of 5 um by 5 um on each tap and 500 on vtop |
| sa_comparator | xschem/sa_comparator.sch | double-tail comparator, nfet_01v8 input pair W 48 um L 1 um, pfet_01v8_lvt latch, NAND SR latch |
| discharge | xschem/discharge.sch | nfet_01v8 sink W 20 um L 0.5 um from vout to vss, two-inverter driver on vin_ctrl |
| gate_driver | xschem/gate_driver.sch, layout/gate_driver.tcl | inverter on vin_ctrl, copies in parallel on the larger groups, drawn as one 2.2 um by 6.3 um cell |
| switch_unit | xschem/switch_unit.sch | four pfet_01v8_lvt in series, W 3.3 um, L 0.35 um |
| switch_array | spice/switch_array.spice, layout/switch_array.tcl | 255 unit instances in groups of 1 to 128, drawn with a spare and a ring of dummies |
| power_stage | spice/power_stage.spice | gate drivers, array, damped vin_ctrl decoupling |
| ldo_analog | spice/ldo_analog.spice | ladder, four comparators, power_stage, discharge |
| ldo_ctrl | rtl/ldo_ctrl.sv | controller with its test mode |
| ldo_top | spice/ldo_top.spice | ldo_analog and the synthesised ldo_ctrl as transistors |

## Results

Every figure below comes from the CI run of commit f052aba on 2026-12-24 (`.ci/run` on a clean clone), which ended with SIGNOFF PASS for the drawn cells and SIGNOFF OPEN for the regulator, with only the five rows below marked "not built" open. Every transistor row of the regulator simulates the extracted switch array (capacitance only, less the shorted dummies and the couplings under 0.1 fF, see Departures) and the extracted gate driver, with the other blocks from their schematics, so signoff labels them "met on the schematic". The offset row holds no array and is a schematic figure. "Worst" is the worst corner or sample.

| Row | Worst figure | Limit | Where | From | Status |
|---|---|---|---|---|---|
| regulation_typical | 0.52 mV | at most 15 mV | tt | extracted array | met |
| regulation | 0.64 mV | at most 15 mV | fast_hot (tt 0.52, slow_cold 0.27) | extracted array | met |
| dc_error | 0.58 mV | at most 15 mV | fast_hot (tt 0.41, slow_cold 0.41) | extracted array | met |
| dc_error_mismatch | 2.27 mV | at most 15 mV | tt, sample 1 of 10 | extracted array | met |
| comparator_offset | 0.846 mV sigma | at most 3 mV | tt, 1.1 V, 30 samples | schematic | met |
| undershoot | 37.4 mV | at most 60 mV | slow_cold (tt 30.3, fast_hot 25.9) | extracted array | met |
| settling | 6.13 us | within 30 us | slow_cold (tt 3.78, fast_hot 4.20) | extracted array | met |
| startup | 17.5 us | within 40 us | slow_cold (tt 10.5, fast_hot 6.4) | extracted array | met |
| release_overshoot | 11.93 mV | at most 15 mV | slow_cold (tt 10.77, fast_hot 10.88) | extracted array | met |
| release_settling | 1.67 us | within 30 us | slow_cold (tt 1.17, fast_hot 0.94) | extracted array | met |
| startup_overshoot | 9.23 mV | at most 15 mV | fast_hot (tt 8.22, slow_cold 8.08) | extracted array | met |
| array_dnl | 0.155 LSB | at most 0.5 LSB | tt, 1.1 V, sample 12 of 20, carry codes | extracted array | met |
| array_monotonic | 1 | 1 | tt, 1.1 V, all 20 samples, carry codes | extracted array | met |
| quiescent | 13.11 uA | at most 30 uA | tt | extracted array; controller as transistors from the kit's cell netlists, which carry no junction areas, so its share reads low | met |
| model_undershoot | 37.3 mV | at most 60 mV | slow_cold (tt 31.1, fast_hot 25.8) | model | met |
| model_agreement (goal) | 0.997 | 0.8 to 1.2 | worst model over worst transistor undershoot | model and extracted array | met |
| logic_bench | 0 failures | 0 | | controller RTL in the model's plant | met |
| logic_reset | 0 unknown outputs | 0 | | gate netlist in Icarus | met |
| logic_setup_slow | 71.79 ns | at least 50 ns | ss_n40C_1v28, 5% derate, routed | OpenROAD flow | met |
| logic_hold_slow | 1.98 ns | at least 0 | ss_n40C_1v28 | OpenROAD flow | met |
| logic_setup_fast | 79.47 ns | at least 0 | ff_n40C_1v95 | OpenROAD flow | met |
| logic_hold_fast | 0.21 ns | at least 0 | ff_n40C_1v95 | OpenROAD flow | met |
| logic_routed | 0 violations | 0 | detailed route and KLayout DRC | OpenROAD flow | met |
| falling_load_rise (project row) | 0.10 mV | at most 15 mV | | controller RTL | met |
| routed_reset (project row) | 0 unknown outputs | 0 | | routed netlist in Icarus | met |
| ripple (stretch) | 1.70 mV | at most 2 mV | fast_hot (tt 0.80, slow_cold 0.77) | extracted array | met |
| efficiency (stretch) | 99.35 % | at least 99 % | fast_hot (tt 99.46, slow_cold 99.51) | extracted array | met |
| vsel_dc_error | | at most 15 mV | | | not built, open |
| vsel_transition | | within 30 us | | | not built, open |
| fbb_full_scale | | at least 4 mA | | | not built, open |
| fbb_leakage | | at most 10 uA | | | not built, open |
| fbb_dc_error | | at most 15 mV | | | not built, open |

The model bench's 1.5 ms start-up record enters VREF +- 15 mV for good 10.5 us after reset at tt, 17.8 us at slow_cold and 6.5 us at fast_hot, and stays within 5.4 mV of VREF after its first return. The flow bench's run of the routed controller as transistors at slow_cold matched the RTL in all 34 cycles of its longest paths and of the new cases.

The switch_array configuration judges the drawn cells, the array and the gate driver, in the same CI run:

| Check | Result |
|---|---|
| DRC | no errors in KLayout and in Magic, both cells |
| LVS | array: match, 1,020 devices, the 276 devices of the dummies and the spare dropped; gate driver: match, 2 devices and 4 ports |
| area | array 9,006 um2 (95.2 um by 94.6 um, the array with its ring 90 um by 90 um); gate driver 13.98 um2 (2.2 um by 6.3 um) |
| array_dnl at VIN 1.1 V, all 256 codes | 0.028 LSB at tt, 0.054 at slow_cold, 0.018 at fast_hot, on the extracted array and drivers (at most 0.5) |
| fault_layout_lvs | caught by LVS |

In the regulator's configuration three planted faults are caught: fault_circuit_dc (vref_u, vref and vref_l three ladder segments high) by dc_error (22.16 mV to 22.33 mV at the three corners), fault_circuit_model (vref_l six segments low) by model_undershoot (75.8 mV at slow_cold), and fault_logic (the carry of an 8-bit sum lost) by logic_bench (300 failures).

Against the CI run of commit 1264ea1 on 2026-12-23, before the fast way down, the quiescent current rose from 8.68 uA to 13.11 uA with the fourth comparator and the larger double-tail cells, the main comparator's offset fell from 2.20 mV to 0.846 mV, and the other loop figures moved by at most 1.5 mV or 1.3 us. The largest moves are the undershoot at tt (28.9 mV to 30.3 mV) and the settling at fast_hot (2.9 us to 4.2 us), where the step's waveform overshoots the 2 mA value by 5.36 mV, just past the 5 mV band (doc/model.md, Agreement). The regulation and efficiency rows come from a load bench whose 2 mA part now ramps its load in when the preloaded code arrives; before, it held 2 mA from the start and its window read the rail's recovery from an 11 mV dip (6.86 mV at slow_cold in the CI run of commit fd2fb0d).

### Checks that were not made

- The drawn cells had no antenna or density check. signoff checks no antenna rules on a drawn cell, and it checks density only on a finished tile, which neither the array nor the gate driver is. No other tool was run for them.
- The drawn cells' own DNL row runs the three corners at nominal only. Mismatch is taken in the regulator's configuration over 20 samples at tt on the carry codes, and all 256 codes were compared with the carry codes on the same 20 samples once outside CI (note on the DNL at the carry codes).
- The routed controller has no LVS. It is checked by simulation instead: the flow bench runs 6_final.v in Icarus (routed_reset) and its SPICE netlist as transistors at slow_cold against the RTL.
- The ladder, the comparators, the discharge sink, the controller's placement beside the array and the driver copies have no layout yet, so every loop row simulates them from their schematics or, for the controller, from the RTL through d_cosim.
- `signoff run --release` has not been run: the regulator's configuration has open rows.

## Layout

layout/switch_array.tcl draws the unit and a dummy once and places 18 by 18 of them: 255 units and a spare in a 16 by 16 grid inside a ring of dummies. Every group of two or more units is point-symmetric about the centre (group 7 on one colour of a checkerboard, group 6 on half of the other, and so on), eight gate lines run along the rows, and the vin and vout straps reach their ports on opposite edges. The note on the layout gives the map and the wiring. The picture is made by `make layout-plot` from the GDS of `make layout`.

![switch_array layout](doc/plots/switch_array_layout.png)

layout/gate_driver.tcl draws the gate driver: one inverter, 2.2 um by 6.3 um, the nfet below and the pfet above one poly gate, vss and vdd rails in metal1 over their taps, and the input and output on metal1 pads between the devices. Its sources and drains hold 0.29 um of diffusion beyond the gate, so the extraction has the junction sizes that the schematic assumes. The copies of the driver are instances of this cell; their placement beside the array's gate trunks belongs to a top-level layout, which is not drawn. The note on the gate driver layout gives the rules that the first cut missed.

![gate_driver layout](doc/plots/gate_driver_layout.png)

## How it works

The ladder divides vtop into 126 equal segments, 7.5 mV each at 0.945 V. VREF is tap 120 (0.900 V), VREF_L tap 117 (0.8775 V), VREF_U tap 121 (0.9075 V), and vtop itself is VREF_H. On every rising clock edge the four double-tail comparators decide whether VOUT is below VREF (below), below VREF_L (under), above VREF_U (upper) and above VREF_H (over), and their NAND latches hold the decisions for the rest of the cycle. The controller registers them at the next rising edge, so every path in the loop is a whole period long, and sets the next code from this table, the first case that applies:

| Case | Next code | Crossing register | Sink |
|---|---|---|---|
| over | 0 | cleared | on |
| under | code + 8, at most 255 | held | off |
| first exit from under after reset | code / 4 | held | off |
| upper, and no halving in the last two cycles | code / 2 | the halved code | on |
| sink on and VOUT still above VREF | code - 1, at least 0 (never rises) | held | on |
| below differs from the previous cycle | (code + crossing) / 2 | the same mean | off |
| below | code + 1, at most 255 | held | off |
| otherwise | code - 1, at least 0 | held | off |

The quartering takes the start-up's full code to about the load before VOUT reaches VREF. The two cycles without upper after a halving are the loop's latency, because the decision sampled at the edge that applies a halving still sees VOUT above VREF_U. The crossing register is also cleared after 32 cycles at code 0, because at light load a stale value from a heavy load would send the next mean far above the load. In test mode the code follows test_code (registered, behind a two-flop synchroniser on test_en) and test_cmp carries below. Leaving test mode loads the crossing register with the code, so the loop starts tracking from it.

The power stage is 255 units of four pfet_01v8_lvt in series (W 3.3 um, L 0.35 um each), grouped 1, 2, 4 ... 128. The stack keeps the leakage of the whole array to 5.9 uA at fast_hot while a unit still gives about 13.6 uA at slow_cold (3.48 mA full scale on the extracted array). The sink draws 0.98 mA at slow_cold, 1.43 mA at tt and 2.25 mA at fast_hot with VOUT at 0.9 V, and nothing while it is off, because VREF_U lies above the limit cycle.

In the step below, the code climbs by one per cycle until VOUT falls below VREF_L, then by eight, and at the upward crossing it takes the mean with the cleared register. In the release, VOUT passes VREF_U within a few cycles, the code halves and the sink pulls VOUT back below VREF. In the start-up the code climbs by eight to full scale, the first exit from under quarters it, and upper catches what is left of the overshoot. The three plots come from the step and startup benches at tt of the CI run of commit f052aba (`make datasheet-plots`).

![Start-up at tt](doc/plots/startup_tt.png)

![Load step at tt](doc/plots/step_tt.png)

![Load release at tt](doc/plots/release_tt.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | supply | 1.1 V to 1.4 V, sources and n-well of the switch array |
| vin_ctrl | supply | joined to vin on the board, feeds the controller, comparators, drivers and the sink's driver |
| vss | ground | |
| vout | output | 0.900 V rail, to the 100 nF capacitor |
| vtop | input | 0.945 V reference top, about 1 uA, also VREF_H; source impedance at most 1 kOhm |
| clk | input | 10 MHz |
| rst_n | input | asynchronous reset, active low, released synchronously |
| test_en | input | opens the loop, the code then follows test_code; synchronised inside |
| test_code[7:0] | input | code applied while test_en is high, registered inside |
| test_cmp | output | main comparator decision while test_en is high |

## Departures from the plan

| Item | Plan | Built | Reason |
|---|---|---|---|
| sa_comparator | StrongARM with an nfet_01v8_lvt pair, about 1.05 mV of offset sigma for main and upper | double-tail comparator with an nfet_01v8 48/1 pair, 0.846 mV sigma, one cell for all four | no StrongARM variant got below 1.60 mV within the delay and current budget, because its pair leaves saturation soon after the drains fall (note on comparator matching) |
| tap decoupling | at least 20 pF on each tap | about 63 pF on each tap and 105 pF on vtop | the larger input pair draws more charge, and 200 gates left 1.2 to 1.3 mV at the decision on vtop (note on the ladder and its decoupling) |
| gate_driver | one inverter scaled with nf per group | one inverter cell, repeated 1, 1, 1, 1, 2, 3, 4 and 8 times on groups 0 to 7 | every drawn gate line first crossed all 16 rows, so groups 4 and 5 needed a copy more than one per 16 units to keep their edges within 8 ns at slow_cold (note on the gate edges of the extracted array) |
| discharge placement | beside the power stage | in ldo_analog, outside power_stage | inside power_stage the drawn cells' dnl bench held a cell without layout (note on the discharge sink) |
| vin_ctrl decoupling | on-chip decoupling | 9.4 pF of 2 um MOS fingers, and 94 pF through 4.8 Ohm as a damping branch | without the branch the supply's 1 nH rings after every clock edge, and long channels would not give their capacitance at the edges (notes on the ringing and on the vin_ctrl decoupling) |
| dc and load benches | settle for at most 6 us | the code for each load is estimated open loop and preloaded through the test mode, and VOUT starts at the vref that the open-loop run reads | from a cleared register the loop needs about 2N cycles to find code N, and a rail started at the nominal vref hid a ladder fault (note on the dc bench start) |
| load bench | settle for at most 6 us | the 1 mA part runs 12 us and ripple is taken from 2 us to 12 us | the ripple must come from at least 10 us of the settled limit cycle (note on ripple) |
| dnl bench | error control with a breakpoint at each code edge | steps limited to 1 ns, a 25 ns cycle for a code that turns on group 3 or above or several groups and 15 ns for the rest, each code read from 4 ns to 1 ns ahead of the next edge | error control alone read midscale codes up to 1.37 LSB off (note on the dnl testbench) |
| simulated array | the extraction | Magic's flat extraction less the 276 shorted dummy and spare devices and the 3,698 couplings under 0.1 fF (47 fF of 2,708 fF), written by `make extract` | the full extraction took 195 s on the nominal dnl run and this netlist 106 s, with no code current 0.001 LSB apart (note on CI time). LVS still matches Magic's own extraction |
| controller synthesis in the flow | synthesised against the slow library | the stock flow maps to the platform's typical library, and every later step and every slack uses the slow and fast libraries | the stock flow has no setting for it, and the routed netlist keeps 71.8 ns of setup slack at the slow library and matches the RTL as transistors at slow_cold (note on the controller flow) |
| switch_array gate lines | one line per group in every row | a row carries the line of a group only up to its last unit of that group | full-width lines gave 4,029 fF of wiring and slow edges (note on the layout) |

## Design benches

These decks are not part of CI. benches/crossings.toml runs the block, dc and step benches at five crossings of the corners (`make crossings`, doc/crossings.md), `make long-dc` runs the dc bench for 30 us at the three corners, and `make records` runs the records of benches/records.toml at the sign-off corners. The figures below are from the runs of 2026-12-24 named in doc/crossings.md and in the notes.

| Deck | What it checks | Last figures |
|---|---|---|
| benches/comparator_delay.sp | decision time of all four comparators at 1 mV overdrive and with one input at 0 V, comparator supply | 9.61 ns at slow_cold (slow_passives_low the same), 1.73 ns at fastest (fast_cold), 2.72 uA at tt |
| benches/kick.sp | kickback left on each threshold at the decision, against stiff copies of the taps | 0.33 mV at worst at the corners, 0.39 mV at the crossings |
| benches/array.sp | full scale, leakage with every unit off, group edges | 3.46 mA at slow_hot, 5.9 uA at fast_passives_high, 7.56 ns at slow_passives_low (extracted array) |
| benches/discharge.sp | sink current against VOUT, off current, switching | 0.98, 1.43 and 2.25 mA at 0.9 V at slow_cold, tt and fast_hot |
| benches/vin_ctrl.sp | impedance of vin_ctrl and its dips at the code edges | 4.94 Ohm peak at tt (note on the vin_ctrl decoupling) |
| benches/release_partial.sp | release from 2 mA to 1 mA at slow_cold | dip 2.57 mV, peak 8.81 mV |
| benches/dc_routed.sp | dc with ldo_top, the routed controller as transistors | 0.24 mV at slow_cold, 0.62 mV at fast_hot |
| step and dc with vtop behind 1 kOhm (records) | vtop's largest source impedance | dc 1.53 mV at worst, release overshoot 11.15 mV at tt |
| step over 10 mismatch samples (records) | release and 2 mA steady state with mismatch | release overshoot 8.0 to 14.17 mV, release settling 0.89 to 1.68 us, 2 mA ripple at most 2.62 mV |
| benches/cosim_smoke.sp | the d_cosim controller against its case table | every expected code printed |

The crossings show one case that the sign-off corners do not: at fast_cold and fast_passives_high the rail stays 6.5 mV to 7 mV above VREF after the release, below VREF_U, and coasts down through the 20 uA load, so the 18 us step run ends before it settles. A 40 us run at fast_cold settles in 13.8 us, within the row's 30 us (doc/crossings.md).

## Tools

The project needs the `signoff` command, which judges every row of the specification against the benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. The CI run of commit f052aba ended `signoff run signoff/switch_array.toml` with "SIGNOFF PASS switch_array: 6 passed; not applicable: lef, rebuilt, goals" and `signoff run signoff/lovdropreg.toml` with "SIGNOFF OPEN lovdropreg (not signed off): 3 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt". Both compared the copy of the limits in signoff/ with the locked limits beside the clone, and the lock check passed.

Besides signoff, the build uses ngspice 45 with d_cosim, Verilator, xschem, Magic (the layout scripts), KLayout (the layout plot and the routed controller's DRC), Yosys, OpenSTA, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Icarus Verilog, GNU make, Python 3 with the pinned packages in requirements.txt, and the sky130A PDK under $PDK_ROOT.

## Commands

Each of these does its own set-up on a fresh machine (Python packages, netlists, the cosimulation library and the synthesised controller):

| Command | What it does |
|---|---|
| `make main` | start-up, step and release at tt, with plots of VOUT and the code in doc/plots |
| `make test` | controller testbenches in Icarus (RTL and gate netlist) and the script tests |
| `make layout` | the GDS of the switch array and of the gate driver in build/layout, from layout/switch_array.tcl and layout/gate_driver.tcl |
| `make layout-plot` | doc/plots/switch_array_layout.png and doc/plots/gate_driver_layout.png from those GDS files |
| `make extract` | the array's simulation netlist in build/extracted, from Magic's extraction of its GDS (signoff extracts the gate driver itself) |
| `make crossings` | the block, dc and step benches at the five corner crossings, outside CI |
| `make long-dc` | 30 us dc runs at the three corners, outside CI |
| `make records` | the records outside CI: release over mismatch, partial release, vtop behind 1 kOhm, dc with the routed controller, comparator delays and kick |
| `make model-typical` | the model's step, start-up and record runs on its built-in typical set |
| `make datasheet-plots` | the datasheet's plots: the model's start-up record and, from the sign-off run in SIGNOFF_RUN (default build/signoff), the start-up, step and release at tt and the array's DNL |
| `make flow` | ldo_ctrl through the stock OpenROAD flow into build/flow, with its slacks and DRC |

CI (.ci/run) runs `make test`, then `signoff run signoff/lovdropreg.toml` and `signoff run -j 3 signoff/switch_array.toml` at the same time on every corner and sample (the array's log is printed after the regulator's), and prints the CPU table, its wall and CPU time and signoff/pending.

## CPU time

The CPU time of each bench in the same CI run, from the elapsed time that ngspice reports at the end of each single-threaded run, against the plan's table:

| Bench | Runs | CPU minutes | Plan |
|---|---|---|---|
| startup | 3 | 15.9 | 12 |
| step | 3 | 22.5 | 20 |
| dc | 19 | 30.1 | 20 |
| load | 3 | 26.0 | 12 |
| iq | 1 | 5.2 | 5 |
| offset | 30 | 3.6 | 3 |
| dnl | 22 | 8.2 | 20 |
| total | 81 | 111.5 | |

The switch_array configuration's dnl bench (all 256 codes at three corners) took 14.3 CPU-minutes in 3 runs. Six of the dc runs and two of the dnl runs are the next part's vsel and fbb settings, which the benches refuse in about 4 s each.

The run printed "CI time: 27.8 minutes of wall time on 8 cores, 149.5 CPU-minutes (user and system of every step)": build 0.3, tests 1.0, the switch_array configuration 10.8 and the regulator's configuration 137.4 CPU-minutes. That is within 30 minutes and 150 CPU-minutes, but with half a CPU-minute to spare, and the next CI run, of commit 62a94ee, which changed only the note on CI time and one needless line of .ci/run, printed 26.6 minutes and 153.7 CPU-minutes with every figure the same. The CPU limit is therefore not held at every speed of the machine, and it stands in signoff/pending. The whole CI took 123.0 CPU-minutes in the run of commit fd2fb0d and 168.4 in the run of commit 96403f7 on the same day, with the same benches but for the load bench's 2 mA ramp, because the machine's speed moves by about a third from hour to hour (note on CI time). The wall time is set by the regulator's flow bench, which signoff starts after every deck has started and which then ran for 10 minutes, 3 of them in the stock flow and 7 in the routed netlist's transistor run, with few other runs beside it; the array's configuration runs beside the regulator's to use those cores.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and the symbols of the leaf cells and ldo_top |
| spice/ | switch_array, power_stage, ldo_analog, ldo_top, the d_cosim wrapper of ldo_ctrl |
| layout/ | the Magic scripts of switch_array and gate_driver, the array's extraction configuration and the script of their plots |
| model/ | the real-number model: the plant and the loop around the controller RTL |
| flow/ | the OpenROAD flow's design configuration, constraints and script for ldo_ctrl |
| mk/ | the make rules of the model, logic, flow, dnl and record benches |
| rtl/ | ldo_ctrl and its cosimulation wrapper |
| benches/ | ngspice decks of the benches, board and pin models, the model's, logic and routed-netlist testbenches, the crossings and records configurations |
| scripts/ | synthesis, netlist conversion, DNL, stimulus and plot scripts |
| tests/ | controller testbenches, script tests and their cases, planted faults |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| doc/ | datasheet, model description, design review, design notes, crossings, plots |
