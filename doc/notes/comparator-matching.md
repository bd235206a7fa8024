# Comparator matching for the upper threshold

VREF_U sits one ladder segment (7.5 mV) above VREF, and the offset difference between the upper and the main comparator adds straight to the overshoot on a load release. The comparator is therefore a double-tail latch-type comparator sized for about 1.05 mV of offset sigma. One cell still serves all four comparators, with the same ports (`clk inp inn out vdd vss`) and the same NAND SR latch at the output.

## Operation

While clk is low, Mpre_p and Mpre_n hold the preamplifier's drains pre_p and pre_n at vdd, Mrst_p and Mrst_n hold the latch outputs lp and ln at vss, and the tail M0 is open. When clk rises, the tail conducts and the input pair discharges pre_p and pre_n into their own capacitance. The side with the higher gate falls faster, and the difference grows for as long as the pair stays in saturation. When pre_p and pre_n have fallen by about a pmos threshold, Min_p and Min_n start to feed the latch, and the side whose drain is lower wins. lp high means inp above inn.

lp and ln drive one inverter each, whose outputs set_n and reset_n set the SR latch, so out goes high when inp is above inn and holds through the reset. The same two signals drive the cut pair in series with the tail. Once either falls, the tail opens and the preamplifier stops with its drains between 0.2 V and 0.35 V and its source just below them, so the pair never reaches full inversion and its channel charge stays small. The drains do not stay high, but the source moves by only about 0.2 V, which is what keeps the kick small.

Because the preamplifier integrates on its drain capacitance with the pair in weak to moderate inversion, its gain ahead of the latch is about 15 at tt and 1.1 V (gm/I times the drop of pre_p and pre_n). In the StrongARM cell the latch sat on the pair's drains, and the pair left saturation soon after they fell by a threshold, which capped that gain at 3 to 5.

## Design

| Devices | Type and size (um) | Role |
|---|---|---|
| M1, M2 | nfet_01v8 48/1, two fingers on a shared drain | input pair, 0.50 mV of threshold sigma each |
| M0 | nfet_01v8 4/0.15 | tail, clk |
| Mcut_p, Mcut_n | nfet_01v8 1/0.15 in series with M0 | open the tail after the decision |
| Mpre_p, Mpre_n | pfet_01v8 1/0.15 | precharge of pre_p and pre_n |
| Min_p, Min_n | pfet_01v8_lvt 6/0.5 | latch inputs, gates on pre_p and pre_n |
| M5, M6 | pfet_01v8_lvt 1.5/0.8 | latch pmos |
| M3, M4 | nfet_01v8_lvt 0.5/1 | latch nmos |
| Mrst_p, Mrst_n | nfet_01v8 0.42/0.15 | reset of lp and ln, gate clk_b |
| Mclk_p, Mclk_n | 0.42/0.15 | clk_b inverter |
| Mset_p, Mset_n, Mreset_p, Mreset_n | 0.42/0.15 | lp and ln to set_n and reset_n |
| M11 to M18 | 0.42/0.15 | NAND SR latch |

The input pair is nfet_01v8 and not nfet_01v8_lvt. The kit gives nfet_01v8 a threshold matching constant of 3.36 mV um against 5.46 mV um for the lvt device, so 48 um2 of nfet_01v8 matches better than the 64 um2 lvt pair of the StrongARM cell. Its higher threshold also puts the tail about 0.1 V lower, which keeps the pair in saturation at slow_cold while pre_p and pre_n fall far enough to turn on the lvt pmos inputs. The latch inputs must be pfet_01v8_lvt for the same reason (see below), and at 10.9 mV um they are the second largest share.

The latch devices have long channels on purpose. With 1/0.35 and 0.5/0.35 the cell decided in 7.7 ns at slow_cold, but its trip point moved by up to 3 mV with the simulator's time step (see the note on the comparator and the simulator's time step). At 1.5/0.8 and 0.5/1 the trip point holds within 0.2 mV at 0.5 ns and 10 ns steps at every corner.

At the start of each evaluation the pair's channel forms, and the drain share of its charge lifts pre_p and pre_n above vdd before they fall (by 0.27 V at slow_cold, 0.35 V at tt and 0.43 V at fast_hot). This costs about 1.5 ns at slow_cold, and it slightly forward-biases the drain junctions of Mpre_p and Mpre_n. A shorter pair (48/1 against 32/2) cut the decision at slow_cold by about 0.7 ns, because the time the channel takes to fill falls with the square of L.

## Figures

Sensitivity runs (one device's gate offset through a series source, trip point found with a ramp of 0.02 mV per cycle from ideal sources, tt, 1.1 V, design decks not kept in the repository) give these shares:

| Devices | Threshold sigma | Gain to the input | Share of the pair |
|---|---|---|---|
| M1, M2 input pair | 0.50 mV | 1.00 | 0.70 mV |
| Min_p, Min_n | 6.29 mV | 0.064 | 0.57 mV |
| M5, M6 | 9.94 mV | 0.026 | 0.37 mV |
| M3, M4 | 7.72 mV | 0.003 | 0.03 mV |

They predict 0.98 mV in all. The sign-off offset bench (`signoff sim signoff/lovdropreg.toml offset --corner tt`, 30 samples at 1.1 V, 2026-12-24) gives an offset_mv sigma of 0.85 mV with a mean of +0.01 mV, against 1.60 mV for the StrongARM cell. kick_mv has a mean of -0.06 mV and a sigma of 0.05 mV, and decision_ns runs from 8.2 ns to 10.3 ns (the bench decides with almost no overdrive). The 30 runs took 3.0 CPU-minutes. The CI run of commit fd2fb0d gives the same offset_mv, kick_mv and decision_ns figures.

benches/comparator_delay.sp runs the four comparators on stiff copies of their taps (117, 120, 121 and 126), each corner at its own supply. The recorded run of 2026-12-24 (`make records`, build/records/comparator_delay.log, with the cell and deck of commit fd2fb0d) gives:

| Figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| worst decision at 1 mV overdrive, of the four comparators | 9.61 ns | 4.99 ns | 2.77 ns |
| decision with VOUT at 0 V (main) | 5.68 ns | 2.98 ns | 1.82 ns |
| decision with VOUT at 0 V (upper) | 6.08 ns | 3.12 ns | 1.89 ns |
| supply current of one comparator at 10 MHz | 2.84 uA | 2.72 uA | 2.72 uA |

When this note was first written the bench ran only a main and an upper comparator, and it gave 9.31 ns, 4.87 ns and 2.71 ns as the worst decision at 1 mV.

The StrongARM cell decided in 8.49 ns at slow_cold and drew 4.34 uA at tt. The step from 0.9 V to 0 V during reset, which set the StrongARM's latch early before its precharge devices grew, gives no early output here.

The quiescent bench at tt gave 13.43 uA on vin_ctrl with the four comparators. Its window has since moved to 1.5 us to 3 us, and the CI run of commit fd2fb0d gives 13.11 uA. The step bench at tt gives an undershoot of 30.3 mV, a settling time of 3.78 us, a release overshoot of 10.77 mV and a release settling time of 1.17 us (10.80 mV of release overshoot with the StrongARM cell on the same bench). The nominal overshoot barely moves, because the comparators' nominal trip points are where they were. What the new cell changes is the spread: the offset difference between upper and main has a sigma of about 1.2 mV, against 2.3 mV before. The kick residues are in the note on the ladder and its decoupling.

## What failed on the way

**StrongARM cells.** The StrongARM with a 64/1 lvt pair and a tail that opens after the decision reached 1.60 mV at 4.34 uA. The nmos latch's gain to the input stayed between 0.19 and 0.34 over every variant tried (pair 32/2 to 96/0.67, tail 0.64/0.5 to 2/0.15, latch 4/0.35 to 16/0.5), because the pair leaves saturation soon after its drains fall by a threshold. A charge-limited tail took 15 ns to 50 ns at slow_cold, because forming the large pair's channel used most of the capacitor's charge. Without the cut pair, the 64 um2 pair took 6.8 uA.

**lvt input pair.** The first double-tail cell kept the 64 um2 nfet_01v8_lvt pair. At slow_cold its tail sat at 0.36 V, and pre_p and pre_n had to fall to 0.27 V before the pmos inputs turned on, so the pair was in triode at the decision and the cell took 19.7 ns with 1 mV. The nfet_01v8 pair fixed both this and the matching.

**pfet_01v8 latch inputs.** pfet_01v8 matches about twice as well as the lvt device (5.86 mV um), but its higher threshold asks pre_p and pre_n to fall another 0.2 V or so. With 4/0.5 inputs the cell took 35 ns at slow_cold.

**Fast latch.** With a 1/0.35 and 0.5/0.35 latch the offset bench gave a mean of -1.06 mV, and the kick bench's comparators tripped inside the hold. Both came from the simulator's time step, not from the circuit (see the note on the comparator and the simulator's time step). A 1/0.6 pmos latch held at tt and slow_cold but still moved the model bench's trip points by up to 1.2 mV at fast_hot. The final 1.5/0.8 latch decides about 1 ns later at slow_cold than that one.
