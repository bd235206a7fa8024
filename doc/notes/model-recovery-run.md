# Model recovery run without an over-voltage event

## What failed

After the controller gained the quartering at the first exit from under and the halving above VREF_U, the recovery case of the model bench stopped with "model_tb: no over-voltage event in the recovery run" on the plant's typical set (`make model-typical`, 2026-12-24). The step and start-up cases still printed undershoot_mv = 30.438 and startup_us = 10.408.

## Cause

The recovery case measures the time from the first over event of a start-up at 20 uA until VOUT stays within 15 mV of VREF, and it fails when over never fires. With the quartering the code falls from 255 to 63 when VOUT passes VREF_L, and upper halves it again above VREF_U with the sink on, so VOUT peaks 8.7 mV above VREF in the logic bench's start-up and never reaches VREF_H. The event that the case was written for no longer happens.

## Fix

Not made yet. The recovery case in benches/model/model_tb.sv has to measure the start-up from another event, for example from VOUT reaching VREF_L, or report the overshoot instead. The model bench also needs tap_upper, offset_upper, delay_upper and the curve_sink points in the parameter file that scripts/model_params.py writes, because the plant's reader now fails on a missing parameter.
