# DNL testbench accuracy and run time

The dnl testbench runs the analog core with the controller in test mode and steps test_code through all 256 codes, one code per cycle of its own 40 MHz clock. The clock is high for 20 ns of each 25 ns cycle. Code k is registered at the rising edge at (k + 4) x 25 ns, and its current is the mean VOUT pin current from 13.5 ns to 19.5 ns after that edge. VOUT is held at 0.9 V by a source behind 10 mOhm with no output capacitor, so the pin current is the array current at every instant. scripts/dnl.py turns the 256 currents into dnl_max_lsb, monotonic, lsb_ua and leakage_ua.

The first version of the testbench gave wrong currents in two ways, and the fixes are described below. Its run time still misses the plan, as the last section explains.

## What failed

All runs below are `signoff sim` runs of the dnl deck or of scratch variants of it at tt with VIN 1.1 V. The nominal runs (`--samples 0 --at vdd=1.1`) have no mismatch, so the units are identical and the true DNL is close to zero. Every variant in the table has the present clock and window, a 0.1 Ohm hold, no correction for the comparators and the first board model, with a bond wire of its own for each of vin and vin_ctrl and no damping branch. The reference is a run with reltol 1e-4 and the output capacitor in place.

| Variant (nominal) | Largest current error against the reference | dnl_max_lsb | ngspice time |
|---|---|---|---|
| 5 ns maximum step, 100 nF on the pin, 0.1 Ohm hold | 0.124 LSB | 0.151 at code 80 | 191 s |
| 5 ns, no capacitor | 0.102 LSB | 0.117 at code 80 | 213 s |
| 5 ns, no capacitor, reltol 3e-4 | 0.099 LSB | 0.110 at code 241 | 414 s |
| 2 ns, no capacitor | 0.042 LSB | 0.069 at code 32 | 194 s |
| 1 ns, no capacitor | 0.017 LSB | 0.038 at code 129 | 249 s |
| reference, reltol 1e-4, 5 ns | | 0.054 at code 129 | 444 s |

The errors sat on codes where group 4 or a larger group turns on while the groups below it turn off (16, 48, 80, 112, 240 and so on). The 2 ns variant also read the leakage as -0.30 uA.

The first 20-sample run with mismatch (clock high for 20 ns, 0.1 Ohm hold, window as now, no correction for the comparators) gave leakage_ua from -0.62 uA to -0.43 uA in every sample, against 0.07 uA at nominal. Its dnl_max_lsb ran from 0.029 to 0.203.

## Cause

The array current follows the gate voltage closely. One millivolt left on gate7 moves the current of its 128 units by about 3 uA, or 0.2 LSB. After a code change the gates settle onto the rails through the drivers, and the last millivolt holds a charge of a few femtocoulombs, far below what the truncation error control watches at chgtol 1e-13. With steps of up to 5 ns the integrator let gate4 sit about 1.4 mV below ground for several nanoseconds, which is where the window falls. A tighter reltol only helps slowly, because the charge in question is still tiny.

The negative leakage came from the comparators. Their tail switch discharges the tail node and the input pair's drains over the whole high phase, and in the mismatch samples this drew up to 20 uA from VOUT early in the cycle and still about 0.5 uA in the window. At nominal the discharge happened to end within 5 ns. A window in the low phase is worse, because the reset draws about 30 uA from VOUT and slows the last millivolt of gate settling.

## Fix

The deck limits the step to 1 ns, which costs about 17% more time than 5 ns and brings the errors to 0.017 LSB. The output capacitor is left out, because its charging current after every code step falls inside the window. The comparators' share of the pin current, which is the same at every code, is removed. Each window mean has the window mean of the first code-0 cycle subtracted and the mean over that whole cycle added, since the comparators' charge over a whole cycle sums to zero. Code 0 then reads the DC leakage, and the code differences are unchanged. The spread of leakage_ua over the 20 samples (-0.032 uA to 0.115 uA, against 0.07 uA for the array alone at tt and 1.2 V) is mostly what is left of the comparators' charge, because the sum of 255 off units should vary by a few percent only. The figure is good to about 0.07 uA, and the leakage budget is checked on the array testbench instead.

With the present board (one bond wire shared by vin and vin_ctrl, and the damping branch on vin_ctrl) the deck gives dnl_max_lsb 0.061 at nominal, at code 128, and the steps at 64 and 192 follow with 0.04 and 0.03 LSB. In the first cycle after the step from 127 to 128 gate7 still sits about 0.14 mV below ground in the window, so that code reads about 0.9 uA high and the next step loses the same amount. A run that held code 128 for four cycles read the settled current from the second cycle on, and a window ending at 22 ns was no better. The midscale figures of the mismatch samples carry this error too. A run without device bypass gave the same currents within 0.009 LSB.

Note that the 5 ns low phase does not fully reset the comparators at 40 MHz (the precharge takes about 8 ns at tt and 1.1 V), so their decisions in this testbench mean nothing. They still load VOUT and the supplies as in operation.

## Run time

The plan allows 1.5 CPU-minutes per sample. In the 20-sample run at tt (`signoff sim signoff/lovdropreg.toml dnl --corner tt`) ngspice took 104 s to 145 s per sample, 124 s on average, and the whole command used 42 CPU-minutes against the 30 in the plan's table. The same run with the first board model took 151 s to 223 s per sample and 64 CPU-minutes.

Each code costs about 60 time points and each point about 13 ms with the first board model. The array's 1,020 transistors take about 84% of the time of a point (a 44-cycle run took 57 s with the array and 9 s without it). Device bypass saves only about a fifth of the run time, because the supply nodes never sit still to within microvolts. Of the 60 points per code, about 50 came from the three comparators' clock edges (they are there even while the code stays at 0), about 6 from the test_code inputs and about 13 from ringing of the separate 1 nH supply wires, which a diagnostic run with 1 nF on vin and vin_ctrl removed. With the shared bond wire and the damping branch of the present board the run time fell by about a third, and its point count was not recorded. A 50% clock, a sine clock and trapezoidal integration changed the count by less than a tenth. chgtol 1e-12 cut the points by a third but let the integrator step over whole clock edges when the clock source had no breakpoints, so it stays at 1e-13.

The plan's table needs this line at about 42 CPU-minutes. What is left is mostly the comparators' clock edges, which the testbench cannot avoid, because one code per clock cycle is the test mode itself.
