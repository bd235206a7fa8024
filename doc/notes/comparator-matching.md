# Comparator matching for the upper threshold

VREF_U sits one ladder segment (7.5 mV) above VREF, and the offset difference between the upper and the main comparator adds straight to the overshoot on a load release. The comparator was therefore resized from 2.20 mV of offset sigma towards about 1.05 mV. One cell still serves all four comparators.

## Design

| Devices | Before | Now | Reason |
|---|---|---|---|
| M1, M2 input pair | nfet_01v8_lvt 16/1 | 64/1 in two fingers | 0.68 mV of threshold sigma each; the fingers share the drain, which halves the junction on xp and xn |
| M0 tail | nfet_01v8 0.64/0.5 | 1.5/0.15 | the larger pair needs more current to decide within 10 ns at slow_cold |
| Mcut_p, Mcut_n | none | nfet_01v8 8/0.15 in series with M0, gates dp_n and dn_n | opens the tail once the latch has decided |
| M3, M4 nmos latch | 4/0.35 | 10/0.35 | 2.9 mV of threshold sigma |
| M5, M6 pmos latch | 4/0.35 | 8/0.35 | 6.5 mV of threshold sigma |
| M7 to M10 precharge | 0.42/0.15 | 1/0.15 | see the reset step below |

The cut pair is the only new idea. In a StrongARM the tail ends every evaluation at ground, so both input devices sit in full inversion with 0.9 V on the gate, and their channel charge is returned from vdd at every reset. That charge is most of the supply current, about 0.045 uA per um2 of input gate at 10 MHz. Opening the tail as soon as dp_n or dn_n falls stops the pair at the overdrive it had at the decision. The decision itself is not affected, because the tail opens only after the SR latch has been set, and the SR latch holds the result while the loser's dp or dn floats near the frozen tail (about 0.26 V at tt).

## Figures

Sensitivity runs (one device's gate offset by 2 mV through a series source, trip point found by bisection over four clock cycles, tt, 1.1 V, design decks not kept in the repository, with the precharge devices still at 0.42/0.15) give the gain of each device to the input: pair 1.00, nmos latch 0.26, pmos latch 0.03. With the kit's mismatch this predicts 0.96 mV from the pair, 1.05 mV from the nmos latch and 0.25 mV from the pmos latch, 1.45 mV in all.

The sign-off offset bench (`signoff sim signoff/lovdropreg.toml offset --corner tt`, 30 samples at 1.1 V) gives an offset_mv sigma of 1.60 mV with a mean of +0.15 mV, against 2.20 mV before. This meets the 3 mV limit but not the 1.05 mV we aimed for (see Latch share below). kick_mv has a mean of -0.17 mV and a sigma of 0.05 mV, and decision_ns runs from 5.7 ns to 6.8 ns. The 30 runs took 3.0 CPU-minutes.

benches/comparator_delay.sp now runs a main comparator on a stiff vref (tap 120) and an upper comparator on a stiff vref_u (tap 121), each corner at its own supply:

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| worst decision at 1 mV overdrive, of the four | 8.49 ns | 3.72 ns | 1.87 ns |
| decision with VOUT at 0 V (main) | 5.09 ns | 2.33 ns | 1.25 ns |
| decision with VOUT at 0 V (upper) | 5.53 ns | 2.50 ns | 1.33 ns |
| supply current of one comparator at 10 MHz | 5.02 uA | 4.34 uA | 3.96 uA |

The dc bench at tt with these cells gives error_mv of 0.51 mV (0.72 mV before). The quiescent bench at tt gives 14.87 uA on vin_ctrl with the three comparators of today's regulator (8.68 uA before), and a fourth comparator will add about 4.3 uA, which leaves the 30 uA limit about 11 uA of margin.

## What failed on the way

**Supply current of the scaled comparator.** With the pair at 64 um2 and no other change the comparator took 6.8 uA at tt, against 2.16 uA before and about 2 uA allowed, because the channel charge grows with the gate area. Four of them would take about 28 uA of the 30 uA quiescent limit. The cut pair brought the same sizes down to 4.3 uA. This is still about twice the allotment, and no StrongARM sizing that we tried met both the current and the 1.05 mV offset.

**Charge-limited tail.** A tail that charges a capacitor reset to ground each cycle (dynamic bias) was tried first, because it ends every evaluation with the pair near threshold. With a 40/2 or 80/1 pair and 266 fF to 1.6 pF of MOS capacitance it took 15 ns to 50 ns to decide at slow_cold with 1 mV. Forming the large pair's channel uses most of the capacitor's charge, so xp and xn stall near the tail, the nmos latch has no sink left, and the pmos latch never reaches its threshold. It was dropped for the cut pair.

**Latch share.** The nmos latch's gain to the input stayed between 0.19 and 0.34 over every variant we ran (pair 32/2 to 96/0.67, tail 0.64/0.5 to 2/0.15, 20 fF more on xp and xn, latch 4/0.35 to 16/0.5). Larger latch devices load dp and dn and raise their own gain, so their share falls slowly with area. At 1.1 V the pair leaves saturation soon after xp and xn fall by a threshold, which caps the gain ahead of the latch. This is why the offset stops near 1.5 mV instead of 1.05 mV. A preamplifier ahead of the latch, or a dynamic-bias preamplifier with a latch of its own, is the next step if the release overshoot needs more.

**Input step during reset.** With minimum precharge devices, the comparator_delay bench's step of one input from 0.9 V to 0 V during reset coupled through the 64 um2 gate into the tail, turned the other input device on, pulled dp down against the weak precharge and set the SR latch 16 ns before the clock edge. The precharge devices are now 1/0.15, which also returns the pair's channel charge well within the 50 ns reset at slow_cold.
