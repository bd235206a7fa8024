# Ringing of the supply on its bond wire

## What failed

The first loop runs at tt cost about 1.6 CPU-minutes per simulated microsecond, ten times the budget of 0.15. A 2 us window of the start-up bench took 7,591 accepted time points, 380 in every 100 ns clock cycle, most of them in the tens of nanoseconds after each clock edge. vin_ctrl rang there at 1.6 GHz with a few tenths of a millivolt.

## Cause

The first board model fed vin and vin_ctrl through separate bond wires, and vin_ctrl had only its 10 pF of MOS-gate decoupling behind its 1 nH and 0.2 Ohm, a tank with a Q near 50. Every clock edge of the comparators, the clock buffer and the cells at the controller boundary rang it for some 50 ns. The ringing is harmless to the circuit, but ngspice follows it at sub-nanosecond steps, because the truncation error of an inductor that carries microamperes is held to the charge tolerance (chgtol, 1e-14 by default). The vin wire carries the array current and cost nothing extra (a run with it shorted took as many points).

## Fix

The board now follows the plan's Benches section as written: one path of 0.2 Ohm and 1 nH from the battery to the board, where vin and vin_ctrl are joined, with the ammeter of vin_ctrl between them. ldo_analog got a damping branch on vin_ctrl, 100 pF of MOS gate through 5 Ohm of poly (res_generic_po), which brings the peak of the supply transfer of the 10 pF alone from 50 to 1.3. Both parts now sit in power_stage and are built from 2 um fingers, 9.4 pF on vin_ctrl and 94 pF behind 4.8 Ohm (note on the channel resistance of the vin_ctrl decoupling). The configuration adds klu and sets xtrtol=7, because ngspice otherwise drops trtol to 1 in any deck with XSPICE devices.

Runs of the first 2 us of the step bench at tt with the comparator of commit 5cccf78, options reltol=1e-3, klu and xtrtol=7:

| Supply path | vin_ctrl decoupling | Accepted points | CPU |
|---|---|---|---|
| separate bond wires | 10 pF with 100 pF through 5 Ohm | 1,702 | 44 s |
| one shared path | 10 pF | 4,510 | 108 s |
| one shared path | 10 pF with 100 pF through 5 Ohm | 1,374 | 36 s |

Two shortcuts were tried and dropped. bypass=1 halved the time again but moved the ladder taps by up to 15 mV in the offset bench (kick_mv sigma 7.8 mV against 0.3 mV), because the decoupling devices on the taps were no longer evaluated. chgtol=1e-13 took the separate-wire board to 1,092 points, but it made the comparators decide wrongly (see the note on false comparator decisions).
