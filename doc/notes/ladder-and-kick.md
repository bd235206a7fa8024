# Reference ladder with four taps and its decoupling

The ladder is 126 equal res_high_po segments, 0.69 um wide and 14.8 um long, about 7.5 kOhm each at tt, so it draws about 1 uA from vtop. Tap k sits k segments above vss, at 0.945 V times k/126, which puts one segment (7.5 mV) between neighbouring taps. The 0.69 um width gives each segment a quarter of the mismatch area of a 0.35 um one of the same resistance, and the offset bench read a tap sigma of 0.08 mV at vref when this note was first written. In the CI run of commit fd2fb0d the 30 samples give 0.05 mV (vref just before the coarse pass's last evaluation).

| Port | Tap | Voltage at vtop 0.945 V |
|---|---|---|
| vtop | 126 | 0.945 V, also VREF_H |
| vref_u | 121 | 0.9075 V |
| vref | 120 | 0.900 V |
| vref_l | 117 | 0.8775 V |
| vss | 0 | |

The schematic draws the ladder as one vectored instance R[125:0], where R[k] runs from tap k+1 down to tap k. Taps without a port are the nets tap[1] to tap[125] (tap[116], tap[112] and tap[108] for the later VREF selectors), and xschem's netlist holds 126 separate resistors.

## Decoupling

Every comparator input draws charge from its tap when the tail falls and gives it back at reset. On vref, vref_l and vref_u the ladder's Thevenin resistance (about 43 kOhm at vref) and the decoupling give a time constant of a few microseconds, so the tap sits above its mean at the end of a reset and dips during the evaluation. What the decision sees is the charge returned at the last reset less the charge drawn before the decision, and the two partly cancel. Which one wins depends on the corner. vtop is fed through 100 Ohm in the testbenches, which returns the reset half within a few ns, so nothing cancels the charge drawn before the decision and vtop needs more capacitance.

Each tap carries 300 nfet_01v8_lvt gates of 5 by 5 um (about 63 pF) and vtop carries 500 (about 105 pF), 35,000 um2 of gate in all. A kick-neutralising device (a dummy gate on the tap whose channel is switched by the clock) was considered and not used: on the slow taps the residue changes sign between corners, and a fixed cancelling charge would shift it one way at every corner.

## Kick residue

benches/kick.sp (outside CI) runs the four comparators on the ladder and four more on stiff copies of the taps at the taps' DC values, with every VOUT rising by 0.03 mV per cycle after a 4 us hold. The residue is the trip point on the ladder less the trip point on the stiff copy, with the resolution of one ramp step (0.03 mV). With the double-tail comparator (runs of 2026-12-24):

| Corner | vref | vref_l | vtop | vref_u |
|---|---|---|---|---|
| tt | -0.18 mV | -0.24 mV | -0.24 mV | -0.15 mV |
| slow_cold | -0.03 mV | -0.12 mV | -0.21 mV | 0.09 mV |
| fast_hot | -0.30 mV | -0.33 mV | -0.30 mV | -0.27 mV |

Every residue is under 1 mV, and the worst (0.33 mV) is below the StrongARM cell's 0.54 mV. The double tail draws less charge before the decision, because its tail moves by about 0.2 V and the pair stays out of full inversion. Each run takes about 1.5 CPU-minutes.

We tried halving the decoupling (150 gates per tap and 250 on vtop) with this comparator. The kick bench still gave at most 0.54 mV, but the step bench at tt gave a release overshoot of 11.40 mV against 9.58 mV with the full decoupling (both with a latch pmos of 1/0.6). The decoupling therefore stays at 300 and 500 gates.

## Source impedance of vtop

The over threshold is the VOUT at which the high comparator trips. The kick bench at tt with the StrongARM comparator and the source resistance of vtop raised (`--at rtop=...`) gives the table below. These runs were not repeated with the double-tail comparator, whose over threshold at 100 Ohm is 944.70 mV.

| Source resistance | Over threshold | Shift from 100 Ohm |
|---|---|---|
| 100 Ohm | 944.43 mV | |
| 1 kOhm | 944.14 mV | -0.29 mV |
| 1.5 kOhm | 943.55 mV | -0.88 mV |
| 2 kOhm | 943.29 mV | -1.14 mV |

The over threshold stays within 0.5 mV of its value at 100 Ohm up to about 1.2 kOhm (interpolated). Most of the shift is the ladder's own 1 uA across the source resistance, which moves every tap with vtop. The kick's part shrinks as the source resistance grows, because the reset half is then kept as on the other taps.

## What failed on the way

The first size, 60 gates per tap, left more than 1.5 mV at the decision on vref and vtop at tt: the ramp of the kick bench ended before those comparators tripped. With 200 gates per tap the residue was 1.20 mV on vtop at tt, 1.32 mV on vtop at fast_hot and 0.87 mV on vref at slow_cold, so the taps went to 300 and vtop to 500. Those sizes were found with the StrongARM cell, whose larger input pair (64 um2 against 16 um2) was the cause, since the charge drawn before the decision grows with the gate area.
