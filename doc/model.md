# Real-number model

The model is the regulator in SystemVerilog with real numbers, run in Icarus (`iverilog -g2012`). model/ldo_model.sv closes the loop with the controller RTL itself (rtl/ldo_ctrl.sv, instantiated with test mode off) around model/ldo_plant.sv. The plant holds the four comparators, the switch array, the discharge sink, the 100 nF capacitor with its 20 mOhm ESR and the load. Every parameter of the plant comes from block runs of the transistor circuits at the corner being judged, so the model follows the circuits rather than their specification. The logic bench and the datasheet's start-up plot use the same plant with its built-in typical set, which is described under Parameters.

## Equations

The array current depends on the code, VOUT and VIN:

    I_array(code, VOUT, VIN) = (I_zero(VOUT) + (I_code[code] - I_code[0]) * s(VOUT)) * (1 + k_vin * (VIN - VIN_ref))
    s(VOUT) = (I_full(VOUT) - I_zero(VOUT)) / (I_full(0.9 V) - I_zero(0.9 V))

I_code holds the 256 measured currents at VOUT 0.9 V, and I_full and I_zero are the currents at codes 255 and 0 against VOUT, interpolated linearly between the sweep points. The shape s is taken from full code because every unit of the array sees the same bias. The sweep at code 128 confirms it, since the model's current at code 128 is within 0.005 % of the run at every VOUT and corner (params.log prints "within 0.00 %").

The discharge sink draws its measured current only while the controller's sink output is on:

    I_sink(VOUT) = I_dis(VOUT) with the sink on, 0 with it off

I_dis is the discharge cell's current with en high, swept at the same VOUT points as the array and interpolated in the same segment. It is far from a resistor. At tt it is 1.31 mA at 0.45 V and 1.43 mA at 0.9 V.

The output node is the capacitor with its ESR:

    VOUT = V_C + R_ESR * (I_array - I_sink - I_load)
    dV_C/dt = (I_array - I_sink - I_load) / C

We integrate it with explicit Euler at a fixed step of one hundredth of the clock period (1 ns), and take I_array and I_sink from the VOUT of the previous step. The ESR drop that this delays is below 1 uV.

At each rising clock edge the four comparators sample VOUT:

    below = VOUT < tap_main + offset_main
    under = VOUT < tap_low + offset_low
    upper = VOUT > tap_upper + offset_upper
    over  = VOUT > tap_high + offset_high

The taps are taps 120, 117 and 121 of the 126-segment ladder and vtop itself, so with vtop at 0.945 V they stand at 0.9 V (VREF), 0.8775 V (VREF_L), 0.9075 V (VREF_U) and 0.945 V (VREF_H). Each output changes after its clock-to-output delay. The controller registers the outputs at the next rising edge, so a decision reaches the code one whole cycle later, as in the circuit. The array follows a new code, and the sink a new sink output, after code_delay.

## Controller in the loop

The controller takes the decisions latched at the previous edge and applies the first case that holds, in this order:

| Case | Code | Crossing register | Sink |
|---|---|---|---|
| over | 0 | 0 | on |
| under | up by 8, to 255 at most | kept | off |
| first exit from under after reset | a quarter (code / 4) | kept | off |
| upper, and no halving at either of the last two edges | a half (code / 2) | the halved code | on |
| below changed since the last edge (VOUT crossed VREF) | mean of code and crossing register | the mean | off |
| below | up by 1, to 255 at most | kept | off |
| none of these (VOUT above VREF, and upper low or its halving blocked) | down by 1, to 0 at least | kept | kept |

Reset clears the code, the crossing register and the sink, and rst_n is released through a two-stage synchroniser. The quartering is armed by reset and disarmed by its own use or by the first crossing of VREF, so it acts once. At start-up from 0 V, for example, the code climbs by eight a cycle and stands at 255 well before VOUT reaches VREF_L, and the first exit from under takes it to 63 in one step. The halving is blocked for two edges after each halving, so upper halves the code at most every third cycle. Once over or upper has turned the sink on, the last case keeps it on and the code falls by one a cycle, never rising, until the main comparator reports VOUT below VREF. That crossing takes the mean and turns the sink off. The crossing register is cleared once the code has stood at zero for 31 cycles, so a stale value is not averaged in later.

## Plant interface

| Port or task | Direction | Meaning |
|---|---|---|
| clk | in | comparator clock, the controller's clock |
| code[7:0] | in | controller code |
| sink | in | controller's sink output, high for the sink on |
| below, under, over, upper | out | comparator decisions, held for the cycle |
| vout | out, real | output voltage in volts |
| set_load(amps) | task | load current from now on |
| set_vout(volts) | task | capacitor voltage, for the start of a run |
| +params=FILE | plusarg | a corner's parameter file, else the typical set |

ldo_model takes clk and rst_n, brings out code, sink, the four decisions and vout, and passes set_load and set_vout through to the plant.

## Parameter file

The parameter file has one `name value` pair per line. It holds 20 scalars (vin, vin_ref, vin_slope, cap, esr, clock_period, substeps, code_delay, and tap, offset and delay for each of main, low, high and upper), the 256 code currents i_code.0 to i_code.255, and four curves (curve_vout, curve_zero, curve_full and curve_sink) with up to 128 points each. The plant's reader skips blank lines and stops the run with an error, before any simulation, when:

- the file cannot be opened
- a line is not exactly a name and a number (a third word, a missing or garbled number, or NaN)
- a name is unknown, or an index is not written plainly (i_code.007 or i_code.7x), or lies outside 0 to 255 for codes and 0 to 127 for curve points
- a scalar, a code current or a curve point is given twice
- a scalar or any of the 256 code currents is missing, or any of the four curves lacks a point below the highest index given in any of them
- there are fewer than two curve points, curve_vout does not rise strictly, or substeps is not a whole number of at least 1.

tests/test_plant_reader.py loads tests/cases/plant_params.txt, whose upper comparator and sink differ from the typical set, and checks the values read. It also runs eight bad files (missing and repeated scalar, code and curve point, a garbled line and a missing file), each of which must stop with its own message.

scripts/model_params.py writes the file from the block runs and exits non-zero, writing nothing, when:

- a log of the three decks holds an ngspice error line, "aborted" or "timestep too small"
- comparators.log lacks any of its 20 figures (four DC taps, four trip points, four trip edges, eight delays), or a figure is not a finite number
- a trip edge lies outside clock edges 5 to 34, which is outside its ramp, or a delay lies outside 0 to 50 ns
- a sweep file is missing or empty, has a row with the wrong number of columns or a value that is not a finite number, or holds fewer than two points
- array_codes.txt holds other than 256 rows or row k is not code k, so a missing or repeated code fails
- full code carries no more current than code 0, or the sink draws no current at 0.9 V
- the VOUT points of the code 0 and code 255 sweeps differ, or those of the discharge sweep differ from the array's
- 0.9 V lies outside a sweep, or the second supply is within 1 mV of the first.

A figure printed twice in comparators.log is not refused by the script, which takes the later one. The sweeps at code 128 and at the second supply are read only through interpolation and are not compared with the other sweeps point by point. A repeated VOUT point in the code 0 and code 255 sweeps passes the script and is then refused by the plant, because curve_vout would not rise. tests/test_model_params.py covers a run with known answers (taps, offsets, curves, the slower delay in either order, the supply slope of either sign and the code 128 check) and twelve bad runs.

## Parameters

Every figure in the table comes from the parameter files and comparator logs of the model bench in the CI run of commit fd2fb0d, 2026-12-24 (build/signoff/lovdropreg/spec/model/CORNER on a clean clone).

| Parameter | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| vin = vin_ref (V) | 1.2 | 1.1 | 1.4 | the corner's supply |
| tap_main (V) | 0.899905 | 0.899914 | 0.899893 | vref at DC, comparator deck |
| tap_low (V) | 0.877407 | 0.877416 | 0.877395 | vref_l at DC, comparator deck |
| tap_upper (V) | 0.907404 | 0.907413 | 0.907392 | vref_u at DC, comparator deck |
| tap_high (V) | 0.944900 | 0.944910 | 0.944887 | vtop after its 100 Ohm, comparator deck |
| offset_main (mV) | -0.55 | -0.35 | -0.55 | trip point less DC tap, comparator deck, to 0.1 mV |
| offset_low (mV) | -0.55 | -0.55 | -0.55 | as above |
| offset_upper (mV) | -0.35 | -0.35 | -0.55 | as above |
| offset_high (mV) | -0.15 | -0.15 | -0.35 | as above |
| delay main, low, upper, high (ns) | 4.50, 4.51, 4.59, 4.61 | 8.51, 8.49, 8.87, 8.91 | 2.49, 2.52, 2.52, 2.03 | slower edge at 2 mV overdrive, comparator deck |
| I_code[0] (leakage) | 72.1 nA | 0.69 nA | 5.91 uA | array deck |
| I_code[255] at 0.9 V | 6.882 mA | 3.498 mA | 14.418 mA | array deck |
| I_full at 0 V | 11.49 mA | 6.30 mA | 21.17 mA | array deck |
| k_vin (1/V) | 4.34 | 6.44 | 2.70 | array deck, full code at VIN and VIN + 50 mV |
| I_dis at 0.45 V | 1.312 mA | 0.922 mA | 1.882 mA | discharge deck |
| I_dis at 0.9 V | 1.428 mA | 0.978 mA | 2.250 mA | discharge deck |
| C, R_ESR | 100 nF, 20 mOhm | | | the board (benches/board.inc) |
| code_delay | 2 ns | | | estimate of the controller's output cells, gate drivers and gate edges, used for the sink as well |
| step | 1 ns | | | 100 steps per 100 ns clock period |

The offsets are nominal, because the block runs have no mismatch, and they are known to 0.1 mV, half a step of the comparator deck's ramp. Most of each ladder tap's offset is the tap's own sag under the comparators' kickback. Over the ramp window the mean of vref, vref_l and vref_u lies 0.36 to 0.59 mV below its DC value at the three corners, while vtop, fed through 100 Ohm, sags by 0.001 mV. The comparators of the loop clock the same taps every cycle, so the sag belongs in the trip point. Against the mean tap the trip points lie within 0.19 mV on the ladder taps and 0.15 to 0.35 mV below vtop.

Every parameter file sets vin equal to vin_ref, and no case of the bench changes VIN, so the supply term is exactly 1 in every run of the bench.

### Typical set

The set built into the plant is typed in from the tt parameter file of the model bench in the CI run of commit fd2fb0d: the four taps, offsets and delays as they stand, and every second point of the VOUT sweeps of the array and of the sink. Its array is exactly binary, so the set keeps one leakage (72.1 nA) and one unit current (26.989 uA) in place of the 256 measured code currents.

`make -s model-typical` (2026-12-24, after the set was typed in) printed the figures below, next to the model bench at tt in the CI run of commit fd2fb0d.

| Figure | Typical set | tt block runs |
|---|---|---|
| undershoot_mv | 31.075 | 31.065 |
| settling_us | 3.766 | 3.766 |
| release_overshoot_mv | 11.342 | 10.418 |
| release_settling_us | 1.339 | 1.227 |
| startup_us | 10.408 | 10.405 |
| overshoot_mv | 7.967 | 8.130 |
| band_us | 10.520 | 10.510 |
| record_peak_mv | 2.659 | 2.496 |

The release figures still differ by up to 9 %. The set's array is exactly binary and its curves hold half the points, and which of the two moves the release was not traced. The typical set serves the logic checks and the datasheet's plot, and the corner's block runs serve every figure that is compared with the transistors.

## Block runs

The three decks include the sign-off's header and cell netlist ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), in which the array is its lean extraction and the ladder, comparators and discharge cell are schematics. The comparator deck also includes the two kit cells that it uses, which the bench copies from the kit's SPICE library into the run folder (scripts/model_kit_cells.py).

benches/model/comparators.sp supplies the comparators from the battery through 0.2 Ohm, feeds the ladder from vtop through 100 Ohm, and wires the four sa_comparators as ldo_analog does. Each is loaded by the controller's input cell (a kit buf_1), with the clock through a kit clock buffer. An operating point finds the taps first, and the ladder starts its transient at those DC values. Each comparator then gets a VOUT of its own, which starts 12 mV above its tap for the first 300 ns so that the first evaluations are clear, and then falls through a window of 3 mV either side of the tap at 0.2 mV per cycle (clock edges 5 to 34). Separate VOUTs let the four windows run at once, and centring them on the DC taps keeps a slipped tap inside its window. The trip point is the mean of VOUT at the deciding edge and the edge before. Two steps of 2 mV either side of the tap, at edges 36 and 37, then give the delays from the clock to the latch output, each at half the supply. A load step moves VOUT by about 2 mV per cycle, so 2 mV is a realistic overdrive.

benches/model/array.sp holds VIN at the corner's supply and VOUT at 0.9 V, and sets each gate to 0 V for an on group or VIN for an off group from the code on one source, so one DC sweep gives all 256 codes. Three more sweeps take VOUT from 0 V to 0.945 V in 22.5 mV steps at codes 0, 128 and 255, and a fourth repeats full code at VIN + 50 mV.

benches/model/discharge.sp holds en and the cell's vdd at the corner's supply and sweeps VOUT over the same 43 points, 0 V to 0.945 V in 22.5 mV steps. The sink current is the current that the VOUT source delivers.

## Model bench

The sign-off runs the model bench as the bench "model" of signoff/lovdropreg.toml at tt, slow_cold and fast_hot, through `make -s model-bench`. The target refuses to run outside the sign-off. It starts the comparator deck in the background while the array deck and then the discharge deck run, each ngspice on one thread. It then writes params.txt with scripts/model_params.py and runs benches/model/model_tb.sv three times with that file (`+case=step`, `startup` and `record`). Every corner makes its own block runs and nothing is cached. An ngspice error in a log, a missing or garbled figure or sweep, a failed Icarus run and a case that prints no figure stop the bench with a non-zero exit. VREF in the testbench is exactly 0.9 V (vtop 0.945 V times 120/126), and the clock rises at 50 ns in every 100 ns cycle, as in the transistor benches.

| Case | Run | Figures |
|---|---|---|
| step | VOUT from VREF at 20 uA, reset released at 0.2 us, 100 ns edge to 2 mA at 3 us, 100 ns edge back to 20 uA at 12 us, end at 18 us, VOUT kept every 1 ns | undershoot_mv, settling_us, release_overshoot_mv, release_settling_us |
| startup | VOUT from 0 V at 20 uA, reset released at 1 us, run until 0.5 us after VOUT first falls back below VREF after exceeding it, or to 41 us | startup_us, overshoot_mv |
| record | the same start-up recorded for 1.5 ms, VOUT sampled every 10 ns | band_us, record_peak_mv |

The figures are defined as in benches/step.sp and benches/startup.sp:

| Figure | Definition |
|---|---|
| undershoot_mv | mean VOUT from 2 us to 3 us less the lowest VOUT from 3 us to 12 us |
| settling_us | from 3 us until VOUT last leaves the 5 mV band around its mean from 10 us to 12 us, within 3 us to 12 us |
| release_overshoot_mv | highest VOUT from 12 us to 18 us less the mean from 10 us to 12 us |
| release_settling_us | from 12 us until VOUT last leaves the 5 mV band around its mean from 2 us to 3 us, the 20 uA value held before the step |
| startup_us | from reset release until VOUT first rises through VREF_L (0.8775 V) |
| overshoot_mv | highest VOUT of the start-up run less VREF |
| band_us | from reset release until VOUT enters VREF +- 15 mV for the last time |
| record_peak_mv | largest distance of VOUT from VREF once VOUT has come back to VREF after first exceeding it |

The step case stops with an error when VOUT is outside the release band anywhere in the last 2 us, the start-up case when VOUT never reaches VREF_L, and the record case when VOUT is not inside the 15 mV band for the last 100 us of the record. A step whose VOUT leaves the 5 mV band in the last 2 us before the release has not settled, and settling_us then reads 1000, as in benches/step.sp. Before the final CI run it read 9.000, the whole window. The transistor start-up bench takes its peak over a fixed 41 us run, where the model's start-up case stops 0.5 us after the return below VREF. The record case covers what comes later.

The sign-off judges undershoot_mv by the row model_undershoot (at most 60 mV at each corner), and the goal model_agreement, the row model_undershoot over the transistor row undershoot, must lie between 0.8 and 1.2. The other seven figures are printed for comparison and judged by no row.

`make -s model-typical` runs the three cases on the built-in typical set without block runs, and `make -s model-trace` runs the record case on that set with `+trace=FILE`, which writes time, VOUT and code once a cycle at the falling clock edge, for the datasheet's plot.

## Agreement

Both columns come from the CI run of commit fd2fb0d, 2026-12-24 on a clean clone. The model figures are from the bench model, and the transistor figures from the step and startup benches of the same run and tree (the array and gate driver as extractions, the other cells from their schematics and the kit's netlists).

| Figure | Corner | Model | Transistors | Model / transistors |
|---|---|---|---|---|
| undershoot (mV) | tt | 31.065 | 30.322 | 1.025 |
| | slow_cold | 37.326 | 37.424 | 0.997 |
| | fast_hot | 25.843 | 25.875 | 0.999 |
| settling (us) | tt | 3.766 | 3.778 | 0.997 |
| | slow_cold | 5.217 | 6.133 | 0.851 |
| | fast_hot | 2.934 | 4.197 | 0.699 |
| release overshoot (mV) | tt | 10.418 | 10.771 | 0.967 |
| | slow_cold | 12.878 | 11.930 | 1.079 |
| | fast_hot | 10.865 | 10.875 | 0.999 |
| release settling (us) | tt | 1.227 | 1.170 | 1.049 |
| | slow_cold | 1.695 | 1.671 | 1.014 |
| | fast_hot | 1.016 | 0.939 | 1.082 |
| start-up (us) | tt | 10.405 | 10.456 | 0.995 |
| | slow_cold | 17.473 | 17.548 | 0.996 |
| | fast_hot | 6.409 | 6.442 | 0.995 |
| start-up overshoot (mV) | tt | 8.130 | 8.217 | 0.989 |
| | slow_cold | 7.558 | 8.078 | 0.936 |
| | fast_hot | 8.962 | 9.232 | 0.971 |

The undershoot, the only figure that the goal judges, agrees within 2.5 %, and the sign-off printed model_agreement = 0.99739, the ratio at slow_cold (37.326 mV over 37.424 mV), where both rows have their worst value. Every other ratio lies within the goal's 0.8 to 1.2, except the settling at fast_hot (0.699).

The settling figures differ because of a few tenths of a millivolt at the band's edge, not because the recovery differs. In the transistor runs (step.txt of the same run) VOUT rises back through 5 mV below its 2 mA value at 2.953 us after the step at fast_hot and 5.263 us at slow_cold, within 1 % of the model's settling_us. It then overshoots the 2 mA value by 5.36 mV at fast_hot and 5.50 mV at slow_cold, just past the band, so the transistor figure runs on until VOUT comes back inside (4.197 us and 6.133 us). At tt that overshoot peaks at 4.89 mV, inside the band, and the two figures agree. The model's settling_us implies that its own overshoot stayed inside 5 mV at those two corners. The model bench writes no trace, so the size of that overshoot was not recorded in the run. The settling rows of the specification are judged on the transistors, and the model's settling_us is best read as the time of the return into the band.

On the earlier three-comparator model without the sink (2026-12-23) we ran the tt step with one parameter changed at a time. A step of 0.1 ns or 5 ns instead of 1 ns, a code_delay of 0 or 10 ns, no ESR, a 40 ns low-comparator delay and no VIN term each moved the undershoot by less than 0.2 mV. Without the array's VOUT dependence (I_full and I_zero flat at their 0.9 V values) the undershoot rose by 0.7 mV and the start-up took 14.6 us instead of 10.4 us, so the VOUT dependence is what the start-up needs. This study has not been repeated on the present model.

## Planted fault

tests/faults/circuit_model_vref_l_tap.patch relabels the ladder bus in xschem/ref_ladder.sch so that vref_l sits on tap 111 instead of tap 117, six segments lower. vref_l then stands at 111/126 of vtop (832.5 mV) instead of 877.5 mV, and under fires about 45 mV later on a step, so the code climbs by one per cycle for longer. The model takes the tap from its block run, so model_undershoot must catch it. The sign-off's fault check (fault_circuit_model) patches a copy of the tree, rebuilds it with `make netlists` and runs the row model_undershoot alone. In the CI run of commit fd2fb0d, 2026-12-24, the comparator deck found vref_l at 832.41 mV at tt (832.42 mV at slow_cold, 832.40 mV at fast_hot) and the model bench gave:

| Corner | model_undershoot | Limit |
|---|---|---|
| tt | 66.758 mV | 60 mV |
| slow_cold | 75.782 mV | 60 mV |
| fast_hot | 36.924 mV | 60 mV |

model_undershoot therefore fails at tt and slow_cold, and the fault check passed. In the same runs settling_us read 9.000 at tt and slow_cold (not settled by the release; the bench now prints 1000 for such a run), and release_overshoot_mv rose to 72.750 mV at tt and 49.903 mV at slow_cold.

## Cost

The CI run's table of CPU minutes lists only the benches that signoff runs in ngspice itself, so it has no row for the model bench, whose time is inside the regulator's total. Its CPU time per corner was not measured separately. In the CI run of commit fd2fb0d the three corners ran at once beside other benches on the shared 8-core machine, and each took 44 to 52 s of wall time from start to last log. Within that, ngspice reported elapsed times of 13 to 19 s for the comparator deck, 22 to 28 s for the array deck and 0.2 to 0.3 s for the discharge deck. Between log files, the 1.5 ms record took 19 to 22 s in Icarus, and the step and start-up cases under 1 s each, compilation included. `make -s model-typical` took 19.3 s of user time after the CI run, almost all of it the record.

## Limits of the model

The block runs are nominal, so comparator, ladder and array mismatch are not in the model. The comparator delay does not depend on overdrive, which is harmless while it stays far below the 100 ns that the controller allows. The gate edges and the sink's driver are one fixed delay. The sink current is taken with en held high at the corner's supply and has no VIN term, and the array's VIN term is 1 in every run of the bench. Above 0.945 V the curves are extrapolated from their last segment. The battery's 0.2 Ohm and 1 nH, the ripple on vin_ctrl and the cycle-by-cycle kickback on the taps are left out, and only the mean sag of the taps is in the offsets.
