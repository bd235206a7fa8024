# Model recovery run without an over-voltage event

## What failed

After the controller gained the quartering at the first exit from under and the halving above VREF_U, the recovery case of the model bench stopped with "model_tb: no over-voltage event in the recovery run" on the plant's typical set (`make model-typical`, 2026-12-24). The step and start-up cases still printed undershoot_mv = 30.438 and startup_us = 10.408.

## Cause

The recovery case measures the time from the first over event of a start-up at 20 uA until VOUT stays within 15 mV of VREF, and it fails when over never fires. With the quartering the code falls from 255 to 63 when VOUT passes VREF_L, and upper halves it again above VREF_U with the sink on, so VOUT peaks 8.7 mV above VREF in the logic bench's start-up and never reaches VREF_H. The event that the case was written for no longer happens.

## Fix

The recovery case is replaced by a start-up record (`+case=record`) of the same 1.5 ms at 20 uA. It prints band_us, the time from reset release until VOUT enters VREF +- 15 mV for good, and record_peak_mv, the largest distance from VREF once VOUT has first come back below VREF after its start-up peak. The start-up case now also prints overshoot_mv, the peak above VREF, and the step case releases the load back to 20 uA at 12 us and prints release_overshoot_mv and release_settling_us, as the transistor benches do. On the plant's typical set (`make model-typical`, 2026-12-24) the record gave band_us = 10.520 and record_peak_mv = 2.853. scripts/model_params.py writes tap_upper, offset_upper and delay_upper from a fourth comparator in benches/model/comparators.sp, and the curve_sink points from benches/model/discharge.sp, a sweep of the discharge cell over the array's VOUT points.
