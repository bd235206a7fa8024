# Ripple of the load bench at 1 mA

## What failed

The load bench used to take the ripple as the peak-to-peak VOUT from 2 us to 5 us after it released a preloaded code at 1 mA. The CI run of commit 5cccf78 gave 2.58 mV at tt and 3.44 mV at slow_cold against the 2 mV stretch row. A behavioural loop with ideal comparators, the same one-cycle latency and a 25 uA LSB limit-cycles over about 12 codes at 0.6 mV peak to peak, so the bench figure was four times what the loop itself does.

The same bench run again on 2026-12-23 on the schematics without the estimated wire loads of switch_array and switch_unit gave the following, with `signoff sim` of a scratch configuration holding the old deck, three corners at once:

| Corner | Ripple, 2 to 5 us | CPU of the run |
|---|---|---|
| tt | 1.92 mV | 117 s |
| slow_cold | 3.55 mV | 134 s |
| fast_hot | 2.96 mV | 103 s |

## Cause

We ran a copy of the bench's 1 mA part for 25 us at tt and saved VOUT, the code bits, the three decisions and the vref tap (`signoff sim` of a scratch configuration, 2026-12-23, schematics without the array's wire loads, 230 s). Three things set the figure.

**The reset droop.** The code is 0 until the fourth clock edge (0.35 us), because reset is released at 0.1 us and the synchroniser takes two more edges before the code register loads the preload. With the load already at 1 mA, VOUT fell 3.5 mV in that time, from 0.8995 V to 0.8965 V. After the loop was released at 0.5 us the code climbed from 39 to 56 before VOUT reached VREF, the mean with the preloaded register gave 47, VOUT overshot to 0.9013 V, and the crossings took about 9 us to die out. The 2 to 5 us window was the middle of this transient. It is the bench, not the loop.

**The tap settling.** The benches then started vref at 20/21 of vtop (they now start it at the ladder's own operating point, see the note on the dc bench start), but with the comparators clocking the tap settles about 0.57 mV higher (its value just before each clock edge, at tt). It gets there with a time constant of about 3 us. The decision threshold follows the tap, so VOUT drifts up with it. Over a 2 to 12 us window the tap rises 0.32 mV at tt and slow_cold and 0.34 mV at fast_hot. The tap before the edge does not depend on the previous decision (the mean after a below and after an above decision agree within 5 uV at tt), so this is a start-up effect of the bench and a chip that has been running for a while does not see it.

**A band of uncertain decisions.** Between 10 us and 25 us of the tt run the main comparator decided "below" with VOUT as high as 0.225 mV under the tap and "not below" with VOUT as low as 0.330 mV under it. The threshold is therefore uncertain within a band of about 0.1 mV. Near a crossing VOUT moves only 0.01 to 0.1 mV per cycle, so several decisions in a row can fall inside the band. Every change of decision is taken as a crossing, and its mean with a crossing register close to the code leaves the code where it is. The cycle then gets longer and less regular. This is clearest at slow_cold, where the LSB is 13 uA and VOUT moves slowest. In the new bench's run at slow_cold (below) the code read 77, 77, 78, 77, 77, 77, 77 and 78 in the cycles from 4.25 us to 4.95 us. The band is in the comparator's evaluation, because the tap is steady. The code changes at the same clock edge, and the gate drivers draw from vin_ctrl while the comparators evaluate. Decisions at equal VOUT do differ between edges with different code changes (at 0.26 mV under the tap, 35 to 34 gave "below" and 43 to 44 did not), but we found no single rule, and the source is not isolated yet.

## Fix

The load bench then ramped the 1 mA load up from 0.3 us to 0.4 us, across the edge where the preloaded code reached the array, instead of applying it from the start. A first try with the ramp from 0.35 us to 0.45 us left VOUT 0.45 mV high (the code arrived about 50 ns before the load, 50 pC into 100 nF) and started a smaller transient of the same kind. With the ramp centred on the edge the code stays between 33 and 46 from 1 us on at tt. The 1 mA part runs for 12 us, the ripple is taken from 2 us to 12 us, and VOUT, the code bits and the vref tap are saved to load_mid.txt in the run folder. The 20 uA and 2 mA parts and the mean from 2 us to 5 us at 1 mA are measured as before. Since the test mode gained its two-flop synchroniser, the preloaded code reaches the array at the sixth clock edge (0.55 us), so the 1 mA ramp now runs from 0.5 us to 0.6 us.

Runs of 2026-12-23, `signoff sim signoff/lovdropreg.toml load -j 3 --out build/crossings/load`, schematics without the estimated wire loads of the array:

| Corner | LSB | Ripple, 2 to 12 us | Codes | Tap rise in the window | VOUT less the tap, sampled | CPU of the run |
|---|---|---|---|---|---|---|
| tt | 25.4 uA | 0.81 mV | 33 to 46 | 0.32 mV | 0.74 mV | 222 s |
| slow_cold | 13.1 uA | 0.71 mV | 72 to 82 | 0.32 mV | 0.56 mV | 225 s |
| fast_hot | 52.4 uA | 1.37 mV | 13 to 25 | 0.34 mV | 1.31 mV | 174 s |

The LSB is from benches/array.sp at each corner on the same day. The sampled column takes VOUT 1 ns before each clock edge less the tap at the same instant, so the tap's rise is taken out. Run side by side at tt, the old bench took 155 s and the new one 219 s, 1.41 times as much. Scaled from the README's CPU table (9.1 CPU-minutes for the three runs) that is about 12.9 CPU-minutes, against 12 in the plan.

The regulation and efficiency figures did not change (error_max_mv 1.23, 0.87 and 1.58 mV, efficiency 99.61, 99.67 and 99.50 %), because the 1 mA mean was never the worst of the three loads. The 1 mA mean itself moved from 0.45, 0.60 and 0.53 mV above 0.900 V to 0.05 mV above, 0.39 mV below and 0.00 mV, since the window no longer holds the droop's transient.

As a check, the behavioural loop (the controller's rules, an ideal comparator with one cycle of latency, a linear LSB, 100 nF, 1 mA, the first 2 us dropped) gives 0.36, 0.58 and 1.39 mV over the same window at these three LSBs. The tt figure differs from the 0.6 mV above only because the load is a different fraction of an LSB. With the threshold drawn at random in a 0.1 mV band at every edge and rising 0.32 mV over the window, it gives 0.56, 0.81 and 1.56 mV as the mean of 20 draws (0.39 to 0.69, 0.70 to 0.90 and 1.30 to 1.83 mV). The transistor figures lie in these ranges at tt and fast_hot and just above at slow_cold, so the tap's settling and the decision band account for most of the remaining distance from the ideal loop. The behavioural loop was a short Python model for this study and is not kept in the repository.

The ripple now meets the 2 mV stretch row at every corner. The CI run of commit fd2fb0d, with the double-tail comparator, gives 0.80 mV at tt, 0.77 mV at slow_cold and 1.70 mV at fast_hot. The decision band is the one part that belongs to the design. It costs about 0.1 mV at tt and fast_hot and more at slow_cold, and it would be worth finding before the comparator is drawn.
