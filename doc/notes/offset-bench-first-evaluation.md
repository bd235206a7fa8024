# First evaluation of the offset bench at the fast crossings

## What failed

At the corner crossings of 2026-12-23 (`make -j 2 crossings`, one mismatch draw and a second one at each crossing, schematics without the estimated wire loads of the array) the fine pass of benches/offset.sp tripped at its first clock edge in both samples at ff, 1.4 V, 70 C with res and cap high, and at its second edge in sample 2 at ff, 1.4 V, 0 C. The fine pass starts 0.8 mV below the coarse trip point and should take about 20 cycles, so these figures were the start of the ramp and not a trip point (sample 1 at the first crossing gave -2.97 mV, against -2.18 mV from its own coarse pass). Starting the fine pass 3 mV lower did not help. Both samples at ff, 1.4 V, 0 C still tripped at the first edge, now with -5.14 mV and -2.14 mV. The slow crossings and tt were not affected.

## Cause

The fine pass starts from an operating point with the clock low. There the comparator's tail node has charged through the input pair to about 0.77 V (ff, 1.4 V), while in a clocked comparator every evaluation pulls it to ground and the reset phase leaves it near there. From 0.77 V the input pair is nearly off when the evaluation starts, and the latch's own mismatch decides. In a saved run at ff, 1.4 V, 0 C, sample 1, dn fell and dp stayed high with vref 5.8 mV above VOUT, which is the wrong decision. The coarse pass is not exposed, because it starts 12 mV below the tap.

Starting the tail at 0 V with .ic was tried and dropped. Forcing the node through the operating point upset the SR latch at tt and 1.1 V, and 17 of the 30 sign-off samples failed.

## Fix

The fine pass holds VOUT 12 mV lower for its first 200 ns, so the first evaluations decide with a large input, then steps to its start and holds there until 1 us before the ramp. The coarse pass keeps its waveform. A fine pass that trips before 1 us now fails its run with an offset of 1000 mV instead of giving the ramp's start as a trip point.

After the fix every fine pass at the five crossings tripped between 1.45 us and 3.36 us, and sample 1 gave between -2.32 mV and -1.54 mV at every crossing. The sign-off row at tt and 1.1 V (`signoff sim signoff/lovdropreg.toml offset -j 3`, 30 samples) gave 2.196 mV sigma before and 2.200 mV after. The earliest fine-pass trip among the 30 samples was at 1.46 us before and 2.26 us after, and the 30 runs took 95 s and 101 s of ngspice time.
