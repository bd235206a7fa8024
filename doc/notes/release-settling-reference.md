# The final value of the load release

## What failed

The first cut of the step bench's release took its final value as the mean of VOUT over the last 2 us of the run and the settling time as the last exit from 5 mV around it. On the design before the fast way down (`signoff sim signoff/lovdropreg.toml step --corner tt`, 2026-12-24) it read release_settling_us = 2.63 us and called the row met, while VOUT sat 45.5 mV above VREF and fell through the 20 uA load at 0.2 mV/us: a rail that drifts that slowly stays inside 5 mV of its own last 2 us.

A second cut counted the final value only if the code moved in the last 2 us, since a coasting rail holds the code at 0. It caught the old design, but on the new one at tt it read 1000 us (not settled): after the release VOUT came back 2.1 mV above VREF with the code at 0 and coasted down through the load, which at 20 uA is also what the loop's own limit cycle does, for 10 us or more with the code standing still.

## Fix

The release returns the loop to the state it held before the step, so the final value is VOUT settled at 20 uA before the step (the mean from 2 us to 3 us that the undershoot also uses). release_settling_us is the last exit from 5 mV around it, and the run must end inside that band, with its last 2 us drifting by less than 1 mV, or the figure is 1000 us. The old design then fails at 45 mV, and the new one settled in 1.75 us at slow_cold and 0.92 us at fast_hot on the same day. The model bench takes the same reference.
