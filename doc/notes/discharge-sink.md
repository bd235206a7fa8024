# Discharge sink

The discharge cell pulls VOUT down when the load falls away faster than the array can follow. It is one nfet_01v8 from vout to vss, with a two-inverter driver inside the cell on vdd (vin_ctrl). The controller's kit output buffer (sky130_fd_sc_hd__buf_2) on vin_ctrl drives en, and sees only the first inverter, about 2 fF of gate. ldo_analog holds one instance beside the power stage, with its en on the controller's sink output.

| Port | Direction | Function |
|---|---|---|
| en | input | high turns the sink on |
| vout | inout | the rail being discharged |
| vdd | inout | vin_ctrl, for the driver |
| vss | inout | ground |

| Device | Size | Why |
|---|---|---|
| input inverter | pfet W 0.84 um, nfet W 0.42 um, L 0.15 um | the one gate en sees |
| output inverter | pfet W 4 um, nfet W 2 um, L 0.15 um | switches the sink's 0.1 pF gate within about 2 ns at slow_cold |
| sink | nfet_01v8, W 20 um in four fingers, L 0.5 um | 1 mA at slow_cold with VOUT at 0.9 V |

At L 0.15 um the sink's current would spread by 1.8 times from slow_cold to tt and by 3.4 times to fast_hot (plain ngspice on the kit library, VOUT 0.9 V, the gate at each corner's supply). At L 0.5 um it spreads by 1.46 and 2.3 times, a little less than the 1.6 and 2.5 that were expected, and the gate is still small. Every device is standard-Vt, so the off cell leaks little.

## Block bench

benches/discharge.sp drives en from a kit buf_2 on vin_ctrl, which comes from the battery through 0.2 Ohm and 1 nH, and holds VOUT at 0.9 V through 10 mOhm. A transient gives the off current (mean from 20 ns to 48 ns with en low), the on current (100 ns to 118 ns), and the delays from en crossing half the supply to 90% of the on current and to 10% of it. A dc sweep of VOUT from 0 to 0.945 V in 5 mV steps with en high writes sink_curve.txt (VOUT and the current in mA) in the run folder, for the real-number model. The bench is outside CI, and we run it with a copy of the regulator's configuration that adds it, `signoff sim COPY discharge --corner CORNER` (2026-12-24):

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| sink current at VOUT 0.9 V, en high | 0.978 mA | 1.428 mA | 2.250 mA |
| sink current at VOUT 0.45 V, en high | 0.922 mA | 1.312 mA | 1.882 mA |
| sink current at VOUT 0.9 V, en low | 0.001 nA | 0.002 nA | 0.034 nA |
| driver current from vdd, en low | 0.002 nA | 0.097 nA | 23.9 nA |
| en to 90% of the sink current | 2.09 ns | 0.87 ns | 0.47 ns |
| en to 10% of the sink current | 0.83 ns | 0.39 ns | 0.25 ns |

With en low the cell draws 24 nA at fast_hot, almost all of it through the output inverter's off pfet, against 30 uA of quiescent current allowed for the whole regulator. Each run took under 1 s of ngspice time.

The current saturates above about 0.4 V at slow_cold and 0.6 V at fast_hot:

| VOUT | slow_cold | tt | fast_hot |
|---|---|---|---|
| 0.1 V | 0.409 mA | 0.486 mA | 0.577 mA |
| 0.2 V | 0.688 mA | 0.858 mA | 1.061 mA |
| 0.3 V | 0.843 mA | 1.118 mA | 1.455 mA |
| 0.5 V | 0.934 mA | 1.341 mA | 1.979 mA |
| 0.7 V | 0.961 mA | 1.398 mA | 2.178 mA |
| 0.945 V | 0.981 mA | 1.433 mA | 2.261 mA |

## Placement

The first cut put the sink inside power_stage, on a new sink port. The dnl bench drives the array through power_stage, so the switch_array configuration then simulated a cell with no layout, and its `signoff run` on 2026-12-24 ended "fail array_dnl: discharge has no layout yet; met on the schematic". The sink now sits in ldo_analog beside power_stage, so the dnl bench holds only drawn cells again, and power_stage keeps its old ports. The cell itself has no layout yet, so every loop bench of the regulator simulates it from its schematic.
