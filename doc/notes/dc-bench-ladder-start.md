# dc bench start that hid a ladder fault

## What failed

The circuit fault for dc_error takes vref one ladder segment higher, at 41/42 of vtop (about 922 mV). The dc bench gave only 8.59 mV with it at tt (`signoff sim signoff/lovdropreg.toml dc --corner tt` in a patched copy, 2026-12-23, schematic), and every mismatch sample gave 8.53 to 8.61 mV, so the fault was not caught.

## Cause

The bench set both ladder taps and VOUT to their nominal values with `.ic`. The faulty tap then relaxed to 922 mV within about a microsecond, and the loop had to raise the rail by 22 mV on 100 nF with its code moving by one per cycle. That takes about 4 us, so the 2 us to 5 us window still held most of the slew.

## Fix

The taps now start at the operating point of the ladder itself, and the open-loop run that estimates the code also reads vref (its mean from 0.6 us to 0.8 us). The closed-loop run starts VOUT at that value. The load bench starts the same way. With the fault the dc bench then read 23.2 mV at tt, and the clean design read 0.49 mV against 0.99 mV before, because the window no longer held the taps' own settling (both runs `signoff sim ... dc --corner tt --samples 0`, 2026-12-23, schematic without the estimated wire loads).

Since then the open-loop run has grown to 0.9 us for the test mode's synchroniser, so vref is now its mean from 0.7 us to 0.9 us, and the window is 2 us to 4 us. The fault moved to the 126-segment ladder (note on the dc fault held down by the upper comparator). In the CI run of commit fd2fb0d the fault check reads 22.2 mV at tt and the clean design 0.41 mV.
