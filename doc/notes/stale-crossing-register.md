# Stale crossing register after a falling load

## What failed

At a constant light load the rail rose about 40 mV above VREF after a fall in load. The case is slow_cold with a 12 uA LSB, settled at 2 mA with the code and the crossing register near 166. The load ramps to 20 uA in 14 us while the code falls by one per cycle. VOUT peaks near +29 mV, so over never fires and the crossing register keeps 166. The code then sits at 0 for about 145 us while VOUT discharges, and at the downward crossing the mean (0 + 166) / 2 = 83 puts about 1 mA into a 20 uA load.

The closed-loop testbench (tests/ldo_ctrl_loop_tb.sv, a real-number plant with ideal thresholds) shows it. Without the fix VOUT returns to VREF 164 us after the ramp starts and then rises 43.1 mV above it, against a check of 15 mV.

## Cause

The crossing register holds the code of the last crossing for as long as no new crossing or over event comes. A long discharge at code 0 leaves it at the heavy-load value, which no longer says anything about the load.

## Fix

The controller clears the crossing register once the code has been 0 for 32 consecutive cycles, as an over event does. The clear takes effect at the 32nd rising edge that sees a zero code. A crossing at that same edge still takes the mean with the old value, and every later edge with a zero code clears the register again. With the fix the same testbench keeps VOUT within 0.1 mV of VREF after its return. The code only sits at 0 for that long at light load, where a correct crossing value is a few codes at most, so the clear costs the tracking nothing.

The controller has since gained the upper comparator, whose halving loads the crossing register above VREF_U. In the same testbench VOUT now peaks 8.3 mV above VREF before its return, comes back to VREF 40.7 us after the ramp starts and rises at most 0.095 mV above it afterwards (`make test-rtl` in the CI run of commit fd2fb0d). The clear after 32 cycles at code 0 stays, and the logic bench still reaches it.
