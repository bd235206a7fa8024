# A high vref is held down by the upper comparator

## What failed

The first dc fault on the 126-segment ladder labelled vref on tap 123 instead of 120, 22.5 mV high, as the earlier fault did with one 22.5 mV segment of the old ladder. `signoff run signoff/lovdropreg.toml` on 2026-12-24 reported "no item of spec:dc_error went from pass to fail": the patched copy read error_mv of 2.82 mV at tt, 6.29 mV at slow_cold and 3.21 mV at fast_hot.

## Cause

With vref on tap 123 the main comparator sits above vref_u (tap 121). Whenever VOUT climbs past 0.9075 V, upper halves the code and turns the discharge sink on, which holds VOUT near vref_u whatever vref is. The fault moved one threshold past another, and the new comparator covered it.

## Fix

The fault now shortens the unnamed tap group under vtop in both bus labels from tap[125:122] to tap[125], which moves vref_u, vref and vref_l three segments up together, as a slip in the bus labels would. The rail then settles 22.5 mV high: a run of the fault check on the same day read 22.3 mV at tt, 22.4 mV at slow_cold and 21.9 mV at fast_hot against the 15 mV limit.
