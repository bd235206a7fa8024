# DNL testbench accuracy and run time

The dnl testbench runs the controller in test mode with the power stage alone: the ldo_ctrl_cosim wrapper with its input and output cells, and power_stage (the gate drivers, the switch array and the vin_ctrl decoupling of the analog core). The ladder and the comparators take no part in the array current, so they are left out, and the controller's below, under, over and upper inputs are tied to vss through 10 kOhm. The sink output is left on its own net. The board is the one of every other testbench: the battery through 0.2 Ohm and 1 nH, with vin and vin_ctrl joined on the board. VOUT is held at 0.9 V by a source behind 10 mOhm with no output capacitor, so the pin current is the array current at every instant.

test_code counts up by one every clock cycle, from PWL sources that scripts/dnl_stimulus.py writes (`make stimulus`). A cycle is 25 ns when its code turns on group 3 or a larger group and 15 ns otherwise (see Two cycle lengths below). The carry sweep also gives 25 ns to its first code and to every code whose edge turns on more than one group. The clock is high for 2.5 ns, and every test_code bit changes on its falling edge. The controller registers test_code once before it reaches the code, so code k enters test_code two cycles ahead of its own, is registered at the (k + 3)th rising edge and drives the array from the (k + 4)th, and its current is the mean pin current from 4 ns to 1 ns ahead of the next rising edge. The gates and vin_ctrl are sampled at the start of that window. The deck finds each edge on the clock source itself, so the window follows the stimulus. scripts/dnl.py turns the currents and the gate samples into these figures. The switch_array configuration sweeps all 256 codes, and the regulator's configuration only the sixteen codes at the carries of the binary groups (note on DNL at the carry codes):

| Figure | Meaning |
|---|---|
| dnl_max_lsb, dnl_worst_code | largest DNL over the 255 steps, and the code above that step |
| monotonic | 1 when every step raises the current |
| lsb_ua | (code 255 - code 0) / 255 |
| leakage_ua | code 0 current, every unit off |
| gate_residue_mv, gate_residue_code, gate_residue_gate | largest distance of gate0 to gate7 from its rail at the sample instant (vss when the group is on, vin_ctrl when it is off), with its code and group |

## Step limit and sample window

After the step from 127 to 128, gate7 comes within 15 mV of vss in about 10 ns and then settles with a time constant of about 1.1 ns. It is 0.68 mV off at 13.5 ns and 3 uV off at 19.5 ns, and one millivolt on gate7 is about 0.2 LSB at tt and 1.1 V. The truncation error control never sees this tail, because a millivolt is far inside reltol (1e-3) of the gate's swing and the unit gate charges are below chgtol. Left to the error control alone, ngspice takes steps of 4 to 8 ns after each edge and reads the midscale codes more than 1 LSB off, so the deck limits the step to 1 ns. Even at 1 ns the step is close to the tail's time constant, and Gear integration rings from point to point about the rail by some 0.05 mV for the rest of the cycle.

The first version of the testbench read each code from 13.5 ns to 19.5 ns after its edge, on that tail, where the reading depends on the step. Runs of codes 127 to 131 (nominal, tt, 1.1 V, schematic, 2026-12-23, plain ngspice on the deck that `signoff sim` writes, stopped after code 131, before the driver copies of groups 4 and 5 were added) gave these code 128 currents, and the settling figures above come from the 0.5 ns run:

| Step limit | Device bypass | 13.5 ns to 19.5 ns | 21 ns to 24 ns |
|---|---|---|---|
| 2 ns | on | 2011.33 uA | 2000.90 uA |
| 1 ns | on | 2001.80 uA | 2000.86 uA |
| 1 ns | off | 2001.48 uA | 2000.64 uA |
| 0.5 ns | off | 2000.06 uA | 2000.76 uA |

The late window agrees within 0.3 uA (0.02 LSB) from 2 ns down to 0.5 ns, while the early one moves by 1.7 uA between 1 ns and 0.5 ns. The testbench therefore reads each code at the end of its cycle, and the clock falls early so that the test_code edges come before the window. Note that with bypass on and steps of 0.5 ns or less the readings scatter by up to 0.08 LSB from code to code, which runs without bypass do not show, so a finer reference must be run without bypass.

gate_residue_mv at 1 ns steps is mostly the integrator's ringing, so it overstates the residue. The nominal run below gives 0.137 mV where the 0.5 ns reference without bypass gives 0.027 mV.

## Accuracy

All runs are `signoff sim CONFIG dnl --corner tt --samples 0 --at vdd=1.1` at tt with VIN 1.1 V on the schematic, 2026-12-23. The first version's run had the schematic array with its estimated wire loads (up to 87 fF on a gate line), and the others have it without them, as it now stands. The largest difference is that of any code's current over the LSB (15.59 uA).

| Run | Largest difference | Code |
|---|---|---|
| this testbench against the same deck with a 0.5 ns step limit and no bypass | 0.024 LSB | 211 |
| first version against that 0.5 ns reference | 0.040 LSB | 128 |
| this testbench against the first version | 0.031 LSB | 128 |
| this circuit with the first version's clock and window, against the first version | 0.012 LSB | 128 |

The last row is from a run made before the driver copies described under Extracted array were added, and it shows that leaving out the ladder and comparators does not move the currents. The remaining difference between the two versions is the first version's early window, which read code 128 about 0.6 uA high. This testbench gives dnl_max_lsb 0.031 (code 128), lsb_ua 15.590, leakage_ua 0.068 and gate_residue_mv 0.137 (code 211, gate7) at nominal. The first version gave dnl_max_lsb 0.061 (code 128) and leakage_ua 0.025, the latter after its correction for the comparators.

## Run time

| Run (nominal, tt, 1.1 V) | ngspice time | Accepted points | Newton iterations |
|---|---|---|---|
| first version | 106 s | 12,296 | |
| this testbench | 94 s | 11,673 | 51,579 |
| earlier state of this testbench, clock high 20 ns, no step limit | 70 s | 8,540 | |
| this testbench, 0.5 ns and no bypass | 196 s | 17,551 | 67,691 |

The ngspice time is what `rusage totalcputime` prints, taken while other runs shared the machine, so decks with the same point count took from 82 s to 104 s. The time per point is about 8 ms, and the array's 1,020 transistors take about 85% of it. The gain is small because the 1 ns step limit, not the comparators, sets the point count: a code costs about 20 points of settling at 1 ns and about 20 more in the burst after its clock edge, and at 1 ns steps the comparators added only about 2 points per code. Runs of this circuit with the first version's window (same date and command) differed from the first version at code 128 by 0.31 LSB with a 1.5 ns limit (9,986 points) and by 0.64 LSB with 2 ns (9,256 points), so the limit cannot be relaxed. A 20 ns code period with 0.2 ns clock edges took as many points as 25 ns, because the sharper edges cost what the shorter period saved.

On the extracted array the runs cost more, and the machine's speed moved during the day. The nominal run at tt on the extraction took 156 s at 15:10, three runs at a time, and 213 s alone at 15:55 (11,624 points both times). In the whole sign-off run of the same tree at 15:12 the 20 mismatch samples took 207 s to 360 s each, 96.6 CPU-minutes in all against the plan's 20 (`signoff run signoff/lovdropreg.toml`, 2026-12-23). With the lean netlist, the two cycle lengths and the carry sweep, the regulator's dnl bench took 7.0 CPU-minutes in the CI run of commit fd2fb0d.

Three more ways of cutting points were tried on that nominal run, each from a scratch copy of the deck, two to four runs at a time:

| Variant | Points | ngspice time | dnl_max_lsb | gate_residue_mv |
|---|---|---|---|---|
| this testbench | 11,624 | 213 s alone, 283 s with three others | 0.030 (code 193) | 0.100 |
| no step limit, chgtol 1e-15 | 18,524 | 444 s | 0.057 (code 64) | 0.212 |
| no step limit, breakpoints every 1 ns for 12 ns after every clock edge | 19,123 | 372 s | 0.295 (code 128) | 0.908 |
| no step limit, breakpoints every 1 ns for 20 ns after each edge of group 4 and above | 8,933 | 218 s | 0.074 (code 129) | 0.428 |
| the same for 24 ns | 9,187 | 201 s | 0.039 (code 209) | 0.379 |
| the same for 24 ns after each edge of group 3 and above | 10,703 | 200 s | 0.085 (code 129) | 0.403 |

With fewer points the error control takes more Newton iterations and rejects more steps, so the time falls far less than the point count, and every variant reads the large groups less accurately. The 1 ns limit stays.

## Mismatch samples

The 20 samples at tt and 1.1 V (`signoff sim CONFIG dnl --corner tt --at vdd=1.1 -j 2`, schematic, 2026-12-23, with the driver copies) are all monotonic. The worst dnl_max_lsb is 0.235 (sample 19, code 128) against the 0.5 LSB limit, and the worst gate_residue_mv is 0.204 (sample 19). ngspice took 77 s to 101 s per sample and 88 s on average, two runs at a time on a shared machine, and the whole command used 29.3 CPU-minutes of user time. The sign-off now runs the samples on the carry codes and the extracted array, where the CI run of commit fd2fb0d gives every sample monotonic and a worst dnl_max_lsb of 0.155 (sample 12, code 128). Its samples are other draws than those below, which ran on the schematic array.

| Sample | dnl_max_lsb | Code | monotonic | lsb_ua | leakage_ua | gate_residue_mv | ngspice time | Points |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.0265 | 236 | 1 | 15.5836 | 0.06724 | 0.1320 | 86 s | 12,037 |
| 2 | 0.0723 | 128 | 1 | 15.5902 | 0.06773 | 0.1215 | 79 s | 12,069 |
| 3 | 0.0621 | 128 | 1 | 15.5801 | 0.06674 | 0.1777 | 98 s | 11,913 |
| 4 | 0.0583 | 64 | 1 | 15.5890 | 0.06719 | 0.0929 | 93 s | 11,813 |
| 5 | 0.1218 | 192 | 1 | 15.5853 | 0.06720 | 0.1982 | 81 s | 11,637 |
| 6 | 0.0855 | 128 | 1 | 15.5864 | 0.06774 | 0.1437 | 79 s | 11,362 |
| 7 | 0.1643 | 64 | 1 | 15.5874 | 0.06763 | 0.1661 | 90 s | 11,635 |
| 8 | 0.0608 | 64 | 1 | 15.5809 | 0.06706 | 0.1570 | 77 s | 11,532 |
| 9 | 0.1959 | 128 | 1 | 15.5831 | 0.06689 | 0.1869 | 84 s | 11,364 |
| 10 | 0.0746 | 192 | 1 | 15.5949 | 0.06812 | 0.1738 | 86 s | 11,700 |
| 11 | 0.1131 | 192 | 1 | 15.5878 | 0.06751 | 0.1527 | 101 s | 11,697 |
| 12 | 0.0729 | 64 | 1 | 15.5855 | 0.06729 | 0.2005 | 99 s | 11,727 |
| 13 | 0.1720 | 128 | 1 | 15.5810 | 0.06683 | 0.1398 | 96 s | 11,855 |
| 14 | 0.0610 | 64 | 1 | 15.5951 | 0.06816 | 0.1188 | 101 s | 11,993 |
| 15 | 0.0999 | 128 | 1 | 15.5905 | 0.06772 | 0.1860 | 88 s | 11,731 |
| 16 | 0.0654 | 32 | 1 | 15.5914 | 0.06780 | 0.1157 | 86 s | 11,696 |
| 17 | 0.0813 | 128 | 1 | 15.5845 | 0.06723 | 0.1979 | 91 s | 11,676 |
| 18 | 0.0847 | 128 | 1 | 15.5930 | 0.06792 | 0.1851 | 82 s | 11,685 |
| 19 | 0.2348 | 128 | 1 | 15.5849 | 0.06725 | 0.2043 | 81 s | 11,712 |
| 20 | 0.0721 | 64 | 1 | 15.5815 | 0.06700 | 0.1786 | 82 s | 11,794 |

## Extracted array

The drawn array's gate lines made the edges of groups 4 and 5 too slow, and power_stage now gives each of them one more driver copy (see the note on gate edges on the extracted array). A nominal dnl run on the extracted array with those copies (`signoff sim` with switch_array's layout key set, slow_cold, 1.1 V, 2026-12-23) gave dnl_max_lsb 0.043 (code 129), lsb_ua 13.66 and gate_residue_mv 0.190 (code 192, gate7), in 146 s and 11,430 points. The extracted netlist still holds the 276 devices of the dummy ring, each with every terminal on vin, and ngspice evaluates them at every point. The netlist that both configurations now simulate leaves those devices out (note on CI time).

## Two cycle lengths

Only a group that turns on needs its gate settled to within a fraction of a millivolt, because a group that turns off carries leakage alone, and the small groups' gate lines settle in a few nanoseconds. The sweep therefore gives the long 25 ns cycle only to the 32 codes that turn on group 3 or a larger group (every code divisible by 8, and code 0), and 15 ns to the rest. Runs on the lean netlist at nominal (2026-12-23, the first rows at tt with `signoff sim signoff/lovdropreg.toml dnl --corner tt --samples 0`, the rest at slow_cold and 1.1 V as the switch_array configuration runs it, plain ngspice on its deck with the stimulus swapped, three runs at a time), compared code by code with the uniform 25 ns sweep at the same corner:

| Short cycle | Long from group | Largest difference | Where | Points | ngspice time |
|---|---|---|---|---|---|
| 12.5 ns, tt | 4 | 0.023 LSB | codes turning on group 3 | 8,455 | 74 s |
| 12.5 ns, tt | 3 | 0.011 LSB | group 0 | 8,663 | 79 s |
| 12.5 ns, slow_cold | 3 | 0.061 LSB | group 2 | | |
| 12.5 ns, slow_cold | 2 | 0.031 LSB | group 1 | 9,044 | 107 s |
| 15 ns, slow_cold | 3 | 0.018 LSB | group 2 | 9,138 | 103 s |
| 17.5 ns, slow_cold | 3 | 0.010 LSB | group 2 | 9,759 | 99 s |

The uniform sweep at slow_cold took 120 s and 11,380 points. At slow_cold the small groups' edges are slowest, and 12.5 ns left gate1 13 mV from its rail after it turned off. The bench keeps 15 ns and group 3, which at tt read every code within 0.0054 LSB of the uniform sweep on the full extraction, in 85 s and 9,189 points (dnl_max_lsb 0.0206, gate_residue_mv 0.109). The saving is smaller than the simulated time suggests, because the burst of points after each clock edge does not shrink.

## Earlier findings that still hold

The output capacitor stays out, because its charging current after every code step would fall inside the window. Gear integration stays, because trapezoidal integration rings point to point on the clock net. chgtol stays at 1e-13, because the shared bond wire rings by microamperes and the default would follow it in sub-nanosecond steps. Device bypass saves about a third of the time at 1 ns steps, and in the runs of codes 127 to 131 it moved no reading by more than 0.015 LSB.

## Registered test code

When test_code gained its own register in the controller, the stimulus moved each code one cycle earlier, so that every code still drives the array from the (k + 4)th rising edge and the reading windows stayed where they were. A nominal run after the change (`signoff sim signoff/switch_array.toml dnl --corner tt --samples 0 -j 1`, 2026-12-24, extracted array) gave dnl_max_lsb 0.0266 (code 193), lsb_ua 16.347 and gate_residue_mv 0.102 (code 243, gate7), against 0.027 LSB at tt in the last CI run of the switch_array configuration. Without the move every window would have read the previous code. The CI run of commit fd2fb0d gives array_dnl 0.0277 LSB at tt, 0.0543 at slow_cold and 0.0184 at fast_hot in that configuration.
