# The comparator and the simulator's time step

## What failed

The first double-tail comparator had a latch of pfet_01v8_lvt 1/0.35 and nfet_01v8_lvt 0.5/0.35. The offset bench gave it a mean offset of -1.06 mV, and in the kick bench the comparators on the stiff taps tripped 1.3 mV below their taps, with the ladder's comparators toggling during the hold. A single comparator on ideal sources, with VOUT rising by 0.04 mV per cycle after a 1 us hold, showed that its trip point depended on the largest time step allowed by the tran line:

| Cell | Corner | 0.1 ns | 0.5 ns | 10 ns |
|---|---|---|---|---|
| StrongARM | tt | 0.06 mV | 0.02 mV | -0.10 mV |
| StrongARM | fast_hot | 0.06 mV | -0.15 mV | 0.06 mV |
| StrongARM | slow_cold | 0.02 mV | 0.02 mV | -1.50 mV |
| double tail, 0.35 um latch | tt | 0.02 mV | -2.02 mV | -2.98 mV |
| double tail, 0.35 um latch | fast_hot | 0.02 mV | -1.66 mV | -2.90 mV |
| double tail, 0.35 um latch | slow_cold | 0.02 mV | -0.02 mV | -2.46 mV |

-2.98 mV means the trip fell at the first edge after the hold, so the error was at least that. With VOUT falling instead of rising the errors changed sign, so every decision leaned towards changing state.

## Cause

The offset, kick and model comparator benches run with 0.5 ns steps, and the loop benches with 10 ns, under the project's options (reltol 1e-3 and the default chgtol of 1e-14). As in the note on false comparator decisions from a loose charge tolerance, the truncation error of a node is held to reltol times the larger of its charge and chgtol. lp and ln carry a few femtocoulombs, so the solver kept its largest step through the decision. A transient at 0.5 ns steps showed lp and ln moving from 0.19 V and 0.13 V to 0.50 V and 0.66 V within one step. The trapezoidal rule turns a difference that grows by much more than a factor of e within a step into one of the opposite sign. The StrongARM's latch nodes carry tens of femtocoulombs, and its decision spreads over several steps.

## Fix

The latch devices were lengthened to pfet_01v8_lvt 1.5/0.8 and nfet_01v8_lvt 0.5/1, which slows the regeneration and adds charge to lp and ln. The same runs give:

| Direction | Corner | 0.1 ns | 0.5 ns | 10 ns |
|---|---|---|---|---|
| VOUT rising | tt | 0.02 mV | 0.02 mV | -0.18 mV |
| VOUT rising | fast_hot | 0.02 mV | 0.02 mV | 0.02 mV |
| VOUT rising | slow_cold | 0.02 mV | 0.02 mV | -0.10 mV |
| VOUT falling | tt | -0.02 mV | -0.02 mV | 0.14 mV |
| VOUT falling | fast_hot | 0.18 mV | 0.02 mV | -0.02 mV |
| VOUT falling | slow_cold | -0.02 mV | -0.02 mV | 0.06 mV |

The model bench's comparator deck gives the same trip points at 0.5 ns and 0.1 ns steps at tt and slow_cold, and within its 0.2 mV resolution at fast_hot. The kick bench at fast_hot gives residues within 0.06 mV of each other at 0.5 ns and 0.2 ns steps. The cost is about 1 ns of decision time at slow_cold. A smaller chgtol in the project's options would also help, but on its own it did not fix the 0.35 um latch (-2.5 mV at tt with 10 ns steps and chgtol 1e-16).
