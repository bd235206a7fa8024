# Settling of the dc bench from reset

## What failed

The first dc bench released reset with VOUT at 0.900 V and stepped the load from 20 uA to 1 mA. At tt the code climbed by one per cycle for 8 us without reaching VREF_L, crossed VREF at code 80, took the mean with the cleared crossing register (40) and then limit-cycled between codes 30 and 48. The figure, averaged from 10 us to 16 us, was 0.37 mV, and the run cost 6 CPU-minutes, four times the allotment of one dc run.

A second try started VOUT at 0.870 V, below VREF_L, so that the steps of eight would bring the code up quickly. The code overshot to 144, and the first mean with the cleared register gave 72, which held VOUT 15 mV high for the rest of the 8 us run.

## Cause

From reset the loop needs about 2N cycles to settle to a code N when the load does not pull VOUT below VREF_L. The code must reach about 2N before VOUT returns to VREF, and the first mean with the cleared register then lands on N. At tt and 1 mA, N is about 39.

## Fix

The dc and load benches first hold code 128 open loop through the test mode for 0.8 us and take its current from the slope of VOUT on the 100 nF. They then preload the estimated code for the load through the test mode, release the loop and average VOUT after 2 us. Leaving the test mode loads the crossing register with the same code, so the first mean starts from it. In the CI run of commit 5cccf78 the dc run at tt took 1.3 CPU-minutes and gave 0.99 mV. Since the test mode gained its two-flop synchroniser, the open-loop run lasts 0.9 us, the preloaded code reaches the array at the sixth clock edge (0.55 us) and the dc bench's load ramps in at that edge. Its window is now 2 us to 4 us, and the CI run of commit fd2fb0d gives 0.41 mV at tt.
