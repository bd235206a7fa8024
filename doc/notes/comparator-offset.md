# Main comparator offset

## What failed

The first cut of sa_comparator had an nfet_01v8_lvt input pair of W 4 um and L 3 um, an nfet_01v8 tail of 2/0.15 and cross-coupled latch devices of nfet_01v8_lvt 2/0.5 and pfet_01v8_lvt 2/0.35. The offset bench at tt and 1.1 V gave an offset sigma of 6.71 mV over its 30 fixed-seed mismatch samples. The specification allows 3 mV and the comparator is designed for 2.5 mV.

The bench added an error of its own. Its coarse pass ran with a 2 ns step, and at that step the decision moved by up to 3 mV from where it falls with a 0.5 ns step. The fine pass starts 0.8 mV below the coarse trip point and covers 4 mV, so it tripped at its first or second evaluation in 12 of the 30 samples. On a later cut two samples never tripped in the fine pass, and their figure was just VOUT at the end of the window. With the corrected bench (see Fix) the first cut gives 5.93 mV.

## Cause

To find each device's share we offset its threshold by 5 mV with mismatch off and found the trip point with a ramp of 0.05 mV per cycle from ideal sources, at tt and 1.1 V. The shift of the trip point divided by 5 mV is the device's gain to the input, and that gain times the device's threshold sigma is its share of the offset.

| Devices | Size (um) | Threshold sigma | Gain to the input | Share |
|---|---|---|---|---|
| input pair | 4/3 | 1.58 mV | 1.00 and 0.96 | 1.58 and 1.51 mV |
| nmos latch | 2/0.5 | 5.46 mV | 0.95 and 0.85 | 5.18 and 4.64 mV |
| pmos latch | 2/0.35 | 13.0 mV | 0.06 and 0.09 | 0.78 and 1.17 mV |
| xp and xn precharge | 0.42/0.15 | 23.3 mV | 0.06 and 0.05 | 1.40 and 1.17 mV |

With the smaller shares of the other devices the root sum square is 7.7 mV. The bench's 30 samples gave 5.93 mV, within the spread of a sigma taken from 30 samples, though on the low side. The nmos latch reached the input almost undivided. The input pair has a W/L of only 1.33, and the strong tail pulls its source to ground at once, so it runs in strong inversion. In a transient with 1 mV at the input, the tail fell from 0.48 V to 0.06 V within 0.35 ns of the clock edge, and xp and xn fell through the latch threshold about 0.5 ns after it, with a difference of at most 5.6 mV. With a 0.9 V common mode on a 1.1 V supply the pair then drops into triode and that difference collapses, so this short integration phase is all the gain there is ahead of the latch.

## Fix

The second cut made the pair wide and short, with a weak tail that sets the current, so the pair integrates near weak inversion. In the same transient the tail stays near 0.32 V, the integration lasts about 1.5 ns, and the difference of xp and xn reaches 11.8 mV. The nmos latch's gain to the input fell from 0.95 to 0.21.

| Devices | First cut | Second cut | Reason |
|---|---|---|---|
| M1, M2 input pair | 4/3 | 16/1 | 1.37 mV of threshold sigma each, W/L 16 for gm/Id |
| M0 tail | 2/0.15 | 0.64/0.5 | sets the current, and weaker tails miss the 10 ns decision at slow_cold |
| M3, M4 nmos latch | 2/0.5 | 4/0.35 | 4.6 mV of threshold sigma, 0.95 mV at the input |
| M5, M6 pmos latch | 2/0.35 | 4/0.35 | 9.2 mV of threshold sigma, 0.18 mV at the input |

The same sensitivity run predicted 2.36 mV for the second cut: 1.93 mV from the input pair, 1.34 mV from the nmos latch, 0.26 mV from the pmos latch and less than 0.2 mV from every other device. The offset bench gave 2.20 mV over its 30 samples, with a mean offset of +0.39 mV, and the comparator_delay bench gave the following, each corner at its own supply.

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| decision at 1 mV overdrive | 7.93 ns | 3.99 ns | 2.35 ns |
| decision with one input at 0 V | 5.27 ns | 2.58 ns | 1.47 ns |
| supply current at 10 MHz | 1.98 uA | 2.16 uA | 2.73 uA |

The input devices grew from 12 to 16 um2 because at 12 um2 the pair alone gives 2.23 mV (1.58 mV times the square root of 2), which leaves 1.1 mV for everything else in 2.5 mV. The cost is supply current. Most of it is the channel charge of the input pair, which the x precharge draws from vdd at every reset, about 0.045 uA per um2 of input gate at 10 MHz and 1.2 V. The comparator therefore took 2.16 uA at tt and 2.73 uA at fast_hot, over its allotment of 2 uA (the first cut took 1.41 uA and 1.85 uA). The quiescent bench at tt gave 9.08 uA for the whole of vin_ctrl.

Other variants, all with the latch devices of the first cut:

| Variant | Predicted sigma | Decision at slow_cold | Supply at tt |
|---|---|---|---|
| pair 12/1, tail 1/0.15 | 3.46 mV | 4.2 ns | 1.63 uA |
| pair 12/1, tail 0.64/0.5 | 2.85 mV | 7.0 ns | 1.62 uA |
| pair 12/1, tail 0.42/1 | 2.69 mV | 12.0 ns | 1.61 uA |
| pair 24/1, tail 1/0.15 | 2.87 mV | 5.4 ns | 2.81 uA |
| pair 16/1, tail 0.64/0.5 | 2.63 mV | 7.9 ns | 2.01 uA |

Doubling the nmos latch's area raised its gain to the input by 10 to 20%, so its share fell by only 15 to 20%, while its gates load dp and dn and cost delay and current. A regular-threshold nmos latch was worse (gain 0.69 against 0.34 with the strong tail), because xp and xn must fall further before it conducts, and the pair is deeper in triode when it does. Extra capacitance on dp and dn or on the tail did not help. Another 30 fF on each of xp and xn lowered the latch's gain from 0.34 to 0.24 with the strong tail, but it costs 0.7 uA.

The wider pair draws about 60 fC from each input per evaluation. With 160 decoupling devices of 5 by 5 um the vref tap dipped by 1.84 mV at each evaluation (0.71 mV 3 ns after the edge), more than the 1.5 mV the ladder was sized for, so both taps were given 220. The dip was 1.34 mV and 0.52 mV 3 ns after the edge, and kick_mv over the 30 samples had a mean of -0.06 mV and a sigma of 0.12 mV (0.10 mV and 0.28 mV on the first cut).

The offset bench now runs its coarse pass at the fine pass's 0.5 ns step, and at 0.5 mV per cycle, which kept its cost at 1.6 CPU-minutes for 30 samples of the second cut. The fine pass measures the fall of below (t_below), so a fine pass that does not trip fails the run instead of reporting the end of its window. It also prints the decision time near balance (decision_ns). Over the 30 samples every fine pass tripped between its 15th and 28th evaluation.

The second cut was later replaced for the upper threshold, first by a StrongARM cell with a 64 um2 nfet_01v8_lvt pair and a tail that opens once the latch has decided, and then by the present double-tail comparator with an nfet_01v8 pair of 48/1. The note on comparator matching for the upper threshold gives its sizes and figures. In the CI run of commit fd2fb0d the offset row reads 0.85 mV sigma at tt and 1.1 V, and its 30 samples took 2.9 CPU-minutes. On the present ladder vref, vref_l and vref_u carry 300 decoupling gates each and vtop 500 (note on the reference ladder and its decoupling).
