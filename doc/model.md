# Real-number model

The model is the regulator in SystemVerilog with real numbers, run in Icarus (`iverilog -g2012`). model/ldo_model.sv closes the loop with the controller RTL itself (rtl/ldo_ctrl.sv, instantiated) around model/ldo_plant.sv, which holds the three comparators, the switch array, the 100 nF capacitor with its 20 mOhm ESR and the load. Every parameter of the plant comes from block runs of the transistor circuits at the corner being judged, so the model follows the circuits rather than their specification. The logic bench uses the same plant with its built-in typical set.

## Equations

The array current depends on the code, VOUT and VIN:

    I_array(code, VOUT, VIN) = (I_zero(VOUT) + (I_code[code] - I_code[0]) * s(VOUT)) * (1 + k_vin * (VIN - VIN_ref))
    s(VOUT) = (I_full(VOUT) - I_zero(VOUT)) / (I_full(0.9 V) - I_zero(0.9 V))

I_code holds the 256 measured currents at VOUT 0.9 V, and I_full and I_zero are the currents at codes 255 and 0 against VOUT, interpolated linearly between the sweep points. The shape s is taken from full code because every unit of the array sees the same bias, and the sweep at code 128 confirms it (the model's current at code 128 is within 0.01 % of the run at every VOUT and corner).

The output node is the capacitor with its ESR:

    VOUT = V_C + R_ESR * (I_array - I_load)
    dV_C/dt = (I_array - I_load) / C

We integrate it with explicit Euler at a fixed step of one hundredth of the clock period (1 ns), and take I_array from the VOUT of the previous step. The ESR drop that this delays is below 1 uV.

At each rising clock edge the comparators sample VOUT:

    below = VOUT < tap_main + offset_main
    under = VOUT < tap_low + offset_low
    over  = VOUT > tap_high + offset_high

and their outputs change after their clock-to-output delays. The controller registers them at the next rising edge, so a decision reaches the code one whole cycle later, as in the circuit. The array follows a new code after code_delay.

## Plant interface

| Port or task | Direction | Meaning |
|---|---|---|
| clk | in | comparator clock, the controller's clock |
| code[7:0] | in | controller code |
| below, under, over | out | comparator decisions, held for the cycle |
| vout | out, real | output voltage in volts |
| set_load(amps) | task | load current from now on |
| set_vout(volts) | task | capacitor voltage, for the start of a run |
| +params=FILE | plusarg | a corner's parameter file, else the typical set |

The parameter file has one `name value` pair per line, and the plant stops with an error on an unknown name, an unparsed line or a missing code current.

## Parameters

| Parameter | tt | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| tap_main (V) | 0.899904 | 0.899912 | 0.899894 | ladder DC, comparator deck |
| tap_low (V) | 0.877407 | 0.877414 | 0.877397 | ladder DC, comparator deck |
| tap_high (V) | 0.944899 | 0.944908 | 0.944889 | vtop after its 100 Ohm, comparator deck |
| offset_main (mV) | 0.05 | 0.05 | 0.65 | trip point less tap, comparator deck, to 0.1 mV |
| offset_low (mV) | -0.15 | -0.15 | 0.65 | trip point less tap, comparator deck |
| offset_high (mV) | -0.55 | -0.35 | -0.75 | trip point less tap, comparator deck |
| delay_main, delay_low, delay_high (ns) | 3.7, 3.7, 4.2 | 7.6, 7.6, 8.1 | 2.1, 2.4, 2.1 | slower edge at 2 mV overdrive, comparator deck |
| I_code[0] (leakage) | 72 nA | 0.7 nA | 5.9 uA | array deck |
| I_code[255] at 0.9 V | 6.88 mA | 3.50 mA | 14.42 mA | array deck |
| k_vin (1/V) | 4.34 | 6.44 | 2.70 | array deck, full code at VIN and VIN + 50 mV |
| C, R_ESR | 100 nF, 20 mOhm | | | the board |
| code_delay | 2 ns | | | estimate of the controller's output cells, gate drivers and gate edges |
| step | 1 ns | | | 100 steps per 100 ns clock period |

The figures come from the parameter files of the model bench runs listed under Agreement. The offsets hold the comparator's systematic offset and the kickback on its tap during the ramp, and no mismatch, because the block runs are nominal. The typical set built into the plant is typed in from the tt file. That array is exactly binary, so the set keeps one leakage and one unit current (26.989 uA), and every second point of the VOUT sweeps.

## Block runs

Both decks include the sign-off's header and cell netlist ($SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the array as its lean extraction) and the two kit cells that they use, which the bench copies from the kit's SPICE library into the run folder.

benches/model/comparators.sp feeds the ladder from vtop through 100 Ohm and wires the three sa_comparators as ldo_analog does, each loaded by the controller's input cell, with the clock through a kit clock buffer. An operating point finds the taps first, and each comparator then gets a VOUT of its own that falls through a window of 3 mV either side of its tap at 0.2 mV per cycle. Separate VOUTs let the three windows run at once, and centring them on the DC taps keeps a slipped tap inside its window. The trip point is the mean of VOUT at the deciding edge and the edge before, and a trip outside the ramp fails the bench. Two steps of 2 mV either side of the tap then give the delays. A load step moves VOUT by about 2 mV per cycle, so 2 mV is a realistic overdrive.

benches/model/array.sp holds VIN at the corner's supply and VOUT at 0.9 V, and sets each gate to 0 V for an on group or VIN for an off group from the code on one source, so one DC sweep gives all 256 codes. Three more sweeps take VOUT from 0 V to 0.945 V in 22.5 mV steps at codes 0, 128 and 255, and a fourth repeats full code at VIN + 50 mV.

## Model bench

`make -s model-bench` runs the two decks (in parallel, one thread each), writes the parameter file with scripts/model_params.py, and runs benches/model/model_tb.sv three times:

| Figure | Run |
|---|---|
| undershoot_mv | VOUT from VREF at 20 uA, reset released at 0.2 us, 100 ns edge to 2 mA at 3 us. Mean VOUT from 2 us to 3 us less the minimum from 3 us to 12 us, as in benches/step.sp |
| startup_us | VOUT from 0 V at 20 uA, reset released at 1 us, time to 0.8775 V after the release, as in benches/startup.sp |
| recovery_us | the same start-up recorded for 1.5 ms, from the first over event to the last time VOUT is more than 15 mV from VREF. The run fails if VOUT leaves the band within 100 us of its end or if no over event occurs |

Every corner makes its own block runs and nothing is cached. Any ngspice error in a log, a missing or garbled figure or sweep, and a failed Icarus run stop the bench with a non-zero exit. `make -s model-typical` runs the same three cases on the built-in typical set without block runs.

## Agreement

The model figures come from `signoff sim <configuration with the model bench> model --corner CORNER` on 2026-12-23, one run per corner. The transistor figures are those of the CI run of commit 23b4fb9 (step and startup benches, extracted array and gate driver).

| Corner | undershoot, model | undershoot, transistors | ratio | startup, model | startup, transistors | recovery, model |
|---|---|---|---|---|---|---|
| tt | 30.43 mV | 28.9 mV | 1.054 | 10.41 us | 10.5 us | 164 us |
| slow_cold | 37.14 mV | 37.2 mV | 0.998 | 17.47 us | 17.5 us | 156 us |
| fast_hot | 25.86 mV | 24.9 mV | 1.039 | 6.41 us | 6.4 us | 271 us |

Every ratio is within 6 %, inside the goal of 0.8 to 1.2. At tt the model's code after the step follows a transistor run of benches/step.sp (29.9 mV, `signoff sim signoff/lovdropreg.toml step --corner tt`, 2026-12-23) cycle by cycle, one code behind, because the light-load limit cycle stood one code lower in the model when the step came. Both minima fall in the same cycle, and the model's VOUT stays within 0.6 mV of the transistors' through the step.

We ran the tt step with one parameter changed at a time to see which effects matter. A step of 0.1 ns or 5 ns instead of 1 ns, code_delay of 0 or 10 ns, no ESR, a 40 ns low-comparator delay and no VIN term each moved the undershoot by less than 0.2 mV. Without the array's VOUT dependence (I_full and I_zero flat at their 0.9 V values) the undershoot rose by 0.7 mV and the start-up took 14.6 us instead of 10.4 us, so the VOUT dependence is what the start-up needs. The one-cycle latency of the controller and the offsets are part of every run.

## Planted fault

tests/faults/circuit_model_vref_l_tap.patch swaps the ladder nodes vref_l and bot2 in xschem/ref_ladder.sch, which takes vref_l two segments lower (37/42 of vtop, 832.4 mV). The low comparator then fires about 45 mV later on the step. On a patched copy of the tree, rebuilt with `make netlists`, the model bench gave:

| Corner | model_undershoot | Limit |
|---|---|---|
| tt | 66.95 mV | 60 mV |
| slow_cold | 75.22 mV | 60 mV |
| fast_hot | 37.00 mV | 60 mV |

so model_undershoot fails at tt and slow_cold. One segment lower would give about 57 mV at slow_cold and would not be caught.

## Cost

One corner takes 30 to 48 s of CPU on the shared 8-core machine. The comparator deck takes 6 to 7 s, the array deck 9 to 23 s, the 1.5 ms recovery run 13 to 16 s in Icarus, and the step and start-up runs 0.1 s each.

## Limits of the model

The block runs are nominal, so comparator and array mismatch are not in the model. The comparator delay does not depend on overdrive, which is harmless while it stays far below the 100 ns that the controller allows. The gate edges are one fixed delay, and the battery's 0.2 Ohm and 1 nH, the ripple on vin_ctrl and the cycle-by-cycle kickback on the taps are left out.
