# Corner crossings

The regulator is signed off at three corners that move everything together. slow_cold is ss devices at 1.1 V and 0 C with res and cap high, and fast_hot is ff devices at 1.4 V and 70 C with res and cap low. The specification's ranges also allow the cases in between, so we run the short block benches and the loop's dc and step benches once at five crossings of those corners. These runs are not part of CI.

## Design

Every run in this document is on the circuits of commit 34a5e63.

The reference ladder (ref_ladder) is 126 equal res_high_po segments from vtop, which is also VREF_H (0.945 V). VREF is tap 120 (0.900 V), VREF_L is tap 117 (0.8775 V) and VREF_U is tap 121 (0.9075 V). vtop and each of the three taps are decoupled with nfet_01v8_lvt gates of 5 by 5 um, 500 on vtop and 300 on each tap.

Four instances of sa_comparator feed the controller:

| Instance | Output | Asserted when |
|---|---|---|
| main | below | VOUT is below VREF |
| low | under | VOUT is below VREF_L |
| high | over | VOUT is above VREF_H |
| upper | upper | VOUT is above VREF_U |

sa_comparator is a double-tail comparator with an nfet_01v8 input pair (W 48 um, L 1 um). The switch array with its drawn gate drivers sources the current. The discharge sink is one nfet_01v8 (W 20 um, L 0.5 um) from vout to vss. The controller turns it on when it halves the code on upper, which it does at most every third cycle, or clears the code on over. The sink stays on until the main comparator reports VOUT below VREF. In the dc and step benches the controller is rtl/ldo_ctrl.sv in ngspice's d_cosim, with kit buf_1 cells on its inputs and buf_2 cells on its outputs.

## Crossings

| Crossing | Devices | VIN | Temperature | res and cap | Case |
|---|---|---|---|---|---|
| slow_hot | ss | 1.1 V | 70 C | high | slow and hot |
| fast_hot_low | ff | 1.1 V | 70 C | low | fast and hot at low supply |
| fast_cold | ff | 1.4 V | 0 C | low | fast and cold |
| slow_passives_low | ss | 1.1 V | 0 C | low | slow devices, fast passives |
| fast_passives_high | ff | 1.4 V | 70 C | high | fast devices, slow passives |

benches/crossings.toml defines the crossings as corners of its own, with vtop at 0.945 V and the clock at 10 MHz at every one. It holds the sign-off configuration's cells and SPICE options. ref_ladder, sa_comparator and discharge are simulated from their schematics and the gate driver from signoff's extraction, as in the sign-off. switch_array differs. The configuration gives it only its layout, so signoff extracts it in full for every run, with the shorted dummies and the couplings under 0.1 fF that the lean netlist of `make extract` drops. The sign-off configuration simulates the lean netlist.

The benches are:

| Bench | Deck | Figures |
|---|---|---|
| comparator_delay | benches/comparator_delay.sp | each comparator's decision at 1 mV overdrive and with one input at 0 V, the main comparator's supply |
| array | benches/array.sp | full scale, leakage with every unit off, the slowest gate edge |
| offset | benches/offset.sp | main comparator trip point less VREF, two mismatch samples |
| kick | benches/kick.sp | residue_*_mv, the kickback left on each threshold at the comparator's decision |
| dc | benches/dc.sp | error at 1 mA |
| step | benches/step.sp | the 2 mA step at 3 us and the release to 20 uA at 12 us |

The offset bench needs a mismatch draw and signoff draws at least two, so the configuration has a stretch row with two samples at each crossing. The step bench prints release_overshoot_mv, release_settling_us, heavy_ripple_mv and release_drift_mv beside the step's figures. A release_settling_us of 1000 means that VOUT had not stayed inside the 5 mV band by the end of the run.

`make -j 3 crossings` builds the netlists (`make all`) and then runs the target crossing-runs, one `signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1` for each bench and crossing. Each run gets its own folder build/crossings/BENCH.CROSSING and its printed figures go to build/crossings/BENCH.CROSSING.log. A run whose log exists is not repeated, so delete the log to run it again.

## Results

The crossing columns come from `make -j 3 crossings` on 2026-12-24 between 06:47 and 07:04 UTC. The comparator_delay logs are the exception. They were written at 06:45 by runs of the same configuration in build/int/cdx_CROSSING and copied to build/crossings at 06:47, so the target found them and did not repeat them, and their run folders are in build/int rather than beside the logs. Those runs simulate the same sa_comparator netlist as the other crossing runs, and their deck matches that of commit 34a5e63 apart from comments and line breaks.

The circuits have not changed since. `git log --stat 34a5e63..HEAD -- xschem spice rtl benches/step.sp benches/dc.sp benches/dc.inc` lists one commit, c04bc04, which changes only benches/step.sp. It makes the run length a parameter (tend, 18 us unless set) and takes the release windows from it. The crossing step runs used the deck before it, with a fixed 18 us and the same windows.

The sign-off corners are given for comparison. Their comparator_delay and kick columns come from `make records-runs` (benches/records.toml, build/records/comparator_delay.log and build/records/kick.log, 2026-12-24 07:40 UTC). Their dc and step columns come from the CI run of commit fd2fb0d on 2026-12-24, `signoff run signoff/lovdropreg.toml`, with the runs in build/signoff/lovdropreg/spec/dc/CORNER and build/signoff/lovdropreg/spec/step/CORNER. Both are on the same circuits.

### Comparators

| Figure | Allowance | slow_hot | fast_hot_low | fast_cold | slow_passives_low | fast_passives_high | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| main (below), 1 mV, slower direction | within 10 ns | 8.29 ns | 4.70 ns | 2.69 ns | 9.59 ns | 2.72 ns | 4.93 ns | 9.59 ns | 2.72 ns |
| low (under), 1 mV | within 10 ns | 8.33 ns | 4.74 ns | 2.75 ns | 9.61 ns | 2.77 ns | 4.99 ns | 9.61 ns | 2.77 ns |
| high (over), 1 mV | within 10 ns | 8.24 ns | 4.65 ns | 2.59 ns | 9.61 ns | 2.64 ns | 4.83 ns | 9.61 ns | 2.64 ns |
| upper, 1 mV | within 10 ns | 8.28 ns | 4.69 ns | 2.67 ns | 9.59 ns | 2.71 ns | 4.91 ns | 9.59 ns | 2.71 ns |
| one input at 0 V, the four | | 4.92 to 5.27 ns | 2.94 to 3.09 ns | 1.73 to 1.79 ns | 5.68 to 6.08 ns | 1.82 to 1.89 ns | 2.98 to 3.12 ns | 5.68 to 6.08 ns | 1.82 to 1.89 ns |
| main comparator supply | | 2.51 uA | 2.33 uA | 2.72 uA | 2.84 uA | 2.72 uA | 2.72 uA | 2.84 uA | 2.72 uA |

The 10 ns is the design's allowance for a decision, not a row of the specification. The comparator bench holds no resistor or capacitor of the kit, so slow_passives_low gives exactly the figures of slow_cold and fast_passives_high those of fast_hot. The shortest decision of all is 1.73 ns (high comparator at fast_cold, one input at 0 V).

### Switch array

| Figure | Target | slow_hot | fast_hot_low | fast_cold | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|---|
| full scale | at least 3 mA at 1.1 V | 3.46 mA | 4.61 mA | 15.76 mA | 3.48 mA | 14.28 mA |
| leakage, every unit off | at most 10 uA | 0.08 uA | 5.18 uA | 0.19 uA | 0.0007 uA | 5.91 uA |
| LSB | | 13.6 uA | 18.0 uA | 61.8 uA | 13.6 uA | 56.0 uA |
| slowest gate edge | at most 8 ns | 6.00 ns (gate7 on) | 4.48 ns (gate7 on) | 2.31 ns (gate7 off) | 7.56 ns (gate7 off) | 2.54 ns (gate7 on) |

The three targets are the design's own, not rows of the specification. The edge target is explained in the note on the gate edges of the extracted array. The full-scale target applies at 1.1 V only.

The array bench was not run at the sign-off corners on the present circuits. benches/crossings.toml defines only the five crossings as corners, so it cannot run tt, slow_cold or fast_hot. Neither the sign-off configuration nor benches/records.toml lists benches/array.sp. The last array runs at the sign-off corners were made on 2026-12-23, before the gate driver was drawn. They gave a slowest edge of 7.78 ns at slow_cold and 7.77 ns at slow_passives_low, so slow_passives_low stands in for slow_cold here. On the present circuits slow_passives_low gives 7.56 ns, and slow_cold has not been measured.

### Offset

The offset row of the specification is a sigma over 30 samples at tt (0.85 mV in the CI run of fd2fb0d), so the two draws at each crossing are not judged against a limit.

| Figure | slow_hot | fast_hot_low | fast_cold | slow_passives_low | fast_passives_high |
|---|---|---|---|---|---|
| offset, sample 1 | 2.32 mV | 2.72 mV | 1.64 mV | 2.43 mV | 2.49 mV |
| offset, sample 2 | -0.84 mV | -1.40 mV | -0.98 mV | -0.53 mV | -1.35 mV |
| decision at the trip point, samples 1 and 2 | 14.4 and 12.1 ns | 6.3 and 6.7 ns | 3.7 and 3.2 ns | 18.6 and 17.7 ns | 3.3 and 3.4 ns |

The same seeds give the same sign at every crossing. Sample 1 lies within 1.1 mV and sample 2 within 0.9 mV across the five crossings. The decision at the trip point is taken with less than 0.04 mV of input, so it is not comparable with the 1 mV figures above. The CI offset runs at tt give 8.2 to 10.3 ns for the same figure.

### Kick

| Residue at the decision | slow_hot | fast_hot_low | fast_cold | slow_passives_low | fast_passives_high | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|
| vref (main) | -0.15 mV | -0.18 mV | -0.27 mV | 0.06 mV | -0.36 mV | -0.18 mV | -0.03 mV | -0.30 mV |
| vref_l (low) | -0.21 mV | -0.21 mV | -0.30 mV | 0.00 mV | -0.39 mV | -0.24 mV | -0.12 mV | -0.33 mV |
| vtop (high) | -0.18 mV | -0.21 mV | -0.30 mV | -0.21 mV | -0.30 mV | -0.24 mV | -0.21 mV | -0.30 mV |
| vref_u (upper) | -0.12 mV | -0.15 mV | -0.24 mV | 0.03 mV | -0.33 mV | -0.15 mV | 0.09 mV | -0.27 mV |
| upper trip on the ladder | 907.31 mV | 907.29 mV | 907.19 mV | 907.46 mV | 907.13 mV | 907.30 mV | 907.55 mV | 907.17 mV |

The residues have the resolution of one ramp step (0.03 mV). The largest is 0.39 mV at fast_passives_high, against 0.33 mV at fast_hot. The last row is the VOUT at which the upper comparator on the ladder first decides above VREF_U, which the release findings below use.

### dc and step

| Figure | Limit | slow_hot | fast_hot_low | fast_cold | slow_passives_low | fast_passives_high | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| dc error at 1 mA | at most 15 mV | 0.42 mV | 0.43 mV | 0.49 mV | 0.27 mV | 0.57 mV | 0.41 mV | 0.41 mV | 0.58 mV |
| code preloaded for 1 mA | | 74 | 56 | 16 | 73 | 18 | 38 | 73 | 18 |
| undershoot, 20 uA to 2 mA | at most 60 mV | 37.0 mV | 33.5 mV | 23.6 mV | 37.2 mV | 25.9 mV | 30.3 mV | 37.4 mV | 25.9 mV |
| settling | within 30 us | 5.21 us | 4.44 us | 3.29 us | 6.01 us | 4.20 us | 3.78 us | 6.13 us | 4.20 us |
| peak-to-peak at 2 mA, 10 to 12 us | | 1.80 mV | 1.77 mV | 1.94 mV | 2.78 mV | 2.16 mV | 2.51 mV | 3.30 mV | 2.16 mV |
| release overshoot, 2 mA to 20 uA | at most 15 mV | 13.05 mV | 10.32 mV | 10.45 mV | 12.37 mV | 10.32 mV | 10.77 mV | 11.93 mV | 10.88 mV |
| release settling | within 30 us | 1.83 us | 1.39 us | 1000, not settled | 1.69 us | 1000, not settled | 1.17 us | 1.67 us | 0.94 us |
| largest distance from VOUT before the step, 16 to 18 us | inside 5 mV | 1.51 mV | 1.57 mV | 6.95 mV | 1.86 mV | 7.20 mV | 3.83 mV | 4.38 mV | 3.50 mV |
| drift, 16 to 17 us against 17 to 18 us | under 1 mV | 0.08 mV | 0.15 mV | 0.20 mV | 0.12 mV | 0.14 mV | 0.20 mV | 0.29 mV | 0.14 mV |

The dc error, undershoot, settling, release overshoot and release settling are rows of the specification. The last two rows are the conditions that release settling puts on the end of the run. The ripple row of the specification is taken at 1 mA by the load bench, so the peak-to-peak at 2 mA has no limit here.

### Earlier runs

The first crossing runs, on 2026-12-23, were on an earlier design with a 42-segment ladder, three StrongARM comparators, no discharge sink and gate drivers from their schematic. Their figures are superseded and not repeated here. What they showed still holds: slow_passives_low is the slowest crossing for the comparator and for the gate edges.

## Findings

### Release at fast_cold and fast_passives_high

release_settling_us is 1000 at fast_cold and fast_passives_high. In both runs VOUT ends the 18 us run inside the drift condition (0.20 and 0.14 mV) but outside the band. v_rest_early and v_rest_late are 906.36 and 906.16 mV at fast_cold and 906.77 and 906.63 mV at fast_passives_high, 6.2 to 6.8 mV above the nominal 0.900 V of VREF and below VREF_U. At the end of the run VOUT is 6.7 mV (fast_cold) and 7.0 mV (fast_passives_high) above its level before the step.

The step benches write VOUT and the code bits to step.txt in each run folder, so we read the code from there (sampled in the middle of each cycle). The release runs the same way at both crossings and at fast_hot:

| | fast_cold | fast_passives_high | fast_hot |
|---|---|---|---|
| first peak | 909.94 mV | 909.90 mV | 910.46 mV |
| halvings | 27 to 13 | 33 to 16 | 34 to 17, then 15 to 7 |
| lowest VOUT after the halvings | 895.60 mV | 897.33 mV | 896.36 mV |
| code after the upward crossing of VREF | 13 | 14 | 9 |
| code 0 from | 15.4 us | 15.3 us | 15.2 us |
| highest VOUT at code 0 | 906.58 mV | 906.95 mV | 903.26 mV |
| upper trip on the ladder (kick bench) | 907.19 mV | 907.13 mV | 907.17 mV |
| VOUT at 18 us | 906.06 mV | 906.56 mV | 902.86 mV |
| release settling | 1000 | 1000 | 0.94 us |

The first peak is above VREF_U, so the code is halved and VOUT falls by 16 to 21 mV/us to below VREF. The array at those codes sources more than the 20 uA load, so only the sink can pull the rail down that fast. Its enable is not saved in the run. At that crossing the code takes the mean with the crossing register, climbs by one per cycle until VOUT crosses VREF upward, takes the mean again and then falls by one per cycle to 0. On the way down the array still sources more than 20 uA, so VOUT keeps rising. A walk from code n adds about LSB times n(n+1)/2 times 100 ns on 100 nF. That gives 5.6 mV at fast_cold (n = 13, LSB 61.8 uA) and 5.9 mV at fast_passives_high (n = 14, LSB 56.0 uA), and the runs rose by 5.4 and 5.7 mV.

From there the code sits at its floor. The rail stays under the upper comparator's trip, so there is no halving, and the sink, which only a halving or over turns on, stays off. VOUT falls by 0.20 mV/us at fast_cold, which is the 20 uA load alone on 100 nF. At fast_passives_high it falls by 0.14 mV/us, because the array leaks about 6 uA at code 0 (5.91 uA in the array bench) against the load. fast_hot differs from fast_passives_high only in its passives. At the clock edge whose decision could halve the code again (12.75 us), VOUT was 907.73 mV at fast_hot and 907.06 mV at fast_passives_high, against upper trips of 907.17 and 907.13 mV in the kick bench. Only fast_hot halved again, and its walk down started from 9. Whether the rail ends inside the band therefore turns on one decision of the upper comparator with a margin under a millivolt. At fast_passives_high the highest VOUT at code 0 also comes within 0.18 mV of the upper trip.

A longer run at fast_cold, `signoff sim benches/crossings.toml step --corner fast_cold --at tend=40u` (build/int/step_fast_cold_long.log, 2026-12-24 07:18 UTC, the same cells and the step deck of c04bc04), repeats every figure of the 18 us run up to the release peak and gives release_settling_us = 13.8 us. VOUT enters the band at 25.8 us and holds code 0 to the end, falling at 0.20 mV/us to 901.7 mV at 39.9 us. The largest distance from VOUT before the step over its last 2 us is 2.59 mV. 13.8 us is within the 30 us of the release_settling row. fast_passives_high was not run longer. At 0.14 mV/us it would enter the band some 13 us after the end of its run, about 20 us after the release, which is an estimate that no run confirms.

The row is met at every sign-off corner and, in the longer run, at fast_cold. The 1000 at the two crossings comes from a run that ends before the rail has coasted into the band, so this stays a finding of the crossings and no crossing gets a row of its own in the sign-off. fast_passives_high has no longer run to confirm it. The same coasting at code 0 ends every sign-off run. slow_cold ends 4.38 mV from VOUT before the step, 0.6 mV inside the band.

### Every other row

Every other row that applies is met at every crossing. The closest margins are:

| Figure | Closest | Where | Limit or target | Worst sign-off corner |
|---|---|---|---|---|
| comparator decision at 1 mV | 9.61 ns (low and high) | slow_passives_low | within 10 ns | 9.61 ns, slow_cold |
| slowest gate edge | 7.56 ns (gate7 off) | slow_passives_low | at most 8 ns | not run |
| array full scale at 1.1 V | 3.46 mA | slow_hot | at least 3 mA | not run |
| array leakage | 5.91 uA | fast_passives_high | at most 10 uA | not run |
| dc error | 0.57 mV | fast_passives_high | at most 15 mV | 0.58 mV, fast_hot |
| undershoot | 37.2 mV | slow_passives_low | at most 60 mV | 37.4 mV, slow_cold |
| settling | 6.01 us | slow_passives_low | within 30 us | 6.13 us, slow_cold |
| release overshoot | 13.05 mV | slow_hot | at most 15 mV | 11.93 mV, slow_cold |
| release settling, where it settles | 1.83 us | slow_hot | within 30 us | 1.67 us, slow_cold |

Release overshoot is the one loop figure where a crossing is clearly worse than every sign-off corner, by 1.1 mV. The peak itself lies between 909.0 and 910.5 mV in every run, because it is set by the upper comparator and the halving. The overshoot is measured from VOUT settled at 2 mA (the mean from 10 us to 12 us), and slow_hot has the lowest of those, 896.78 mV.

## Long dc runs

The dc bench preloads its estimated code through the test mode, and the loop takes it over at about 0.55 us into the closed-loop run. The error is the mean of VOUT from 2 us to 4 us of that run, which holds only a few limit cycles. To check the window we run the same deck for 30 us at the three sign-off corners and compare the window with the mean over the whole settled run, from 2 us to 30 us. The length is the deck's parameter tdc, 4 us unless set. When tdc is longer than the window the deck also prints error_long_mv (the whole run's error) and window_shift_mv (the window's mean less the whole run's, in VOUT). `make long-dc` runs

    signoff sim signoff/lovdropreg.toml dc --samples 0 --at tdc=30u -j 3 --out build/crossings/long_dc

and writes build/crossings/long_dc.log. The configuration also holds the vsel and fbb cases, which the dc bench refuses, so six more runs print no figure.

### 2026-12-23, earlier design

These runs were on the earlier design (42-segment ladder, three StrongARM comparators, no discharge sink), and the window was then 2 us to 5 us. The first set is on the schematics with the estimated wire loads of switch_array and switch_unit still in, on the netlists of the CI run of commit 5cccf78.

| Corner | Window, 2 to 5 us | Whole run, 2 to 30 us | Window less whole run | Time of the run |
|---|---|---|---|---|
| tt | 0.99 mV | 0.30 mV | 0.70 mV | 270 s |
| slow_cold | 0.59 mV | 0.21 mV | 0.38 mV | 278 s |
| fast_hot | 0.53 mV | 0.22 mV | 0.31 mV | 232 s |

The second set is on the extracted array with the driver copies of its power stage at the time, no estimated wire loads, and the dc bench that starts VOUT at the vref that its first run reads.

| Corner | Window, 2 to 5 us | Whole run, 2 to 30 us | Window less whole run | Time of the run |
|---|---|---|---|---|
| tt | 0.72 mV | 0.27 mV | 0.44 mV | 511 s |
| slow_cold | 0.46 mV | 0.07 mV | 0.54 mV | 502 s |
| fast_hot | 0.46 mV | 0.24 mV | 0.22 mV | 457 s |

On that design the window agreed with the whole run within 1 mV at every corner and read a little high at all three.

### 2026-12-24 05:17 UTC, StrongARM comparator

build/int/long_dc.log comes from the same `signoff sim` with its output in build/int/long_dc. It was run on the 126-segment ladder with its present decoupling, four StrongARM comparators (nfet_01v8_lvt input pair, W 64 um, L 1 um), the discharge sink and the lean extraction of the array, before the double-tail comparator (commit 5504c75). Its deck still had the 2 us to 5 us window and also printed the mean from 2 us to 4 us.

| Corner | Window, 2 to 5 us | Whole run, 2 to 30 us | 2 to 5 us less whole run | 2 to 4 us less whole run | Time of the run |
|---|---|---|---|---|---|
| tt | 0.53 mV | 0.02 mV | -0.54 mV | -0.63 mV | 602 s |
| slow_cold | 0.14 mV | 1.66 mV | 1.51 mV | 1.56 mV | 676 s |
| fast_hot | 0.80 mV | 0.37 mV | -0.43 mV | -0.41 mV | 519 s |

The window and the whole run agree within 1.6 mV at every corner, far inside the 15 mV of the dc_error row. The window is not the pessimistic reading at every corner. At slow_cold it gives 0.14 mV where the whole run gives 1.66 mV. The 2 us to 4 us mean lies within 0.1 mV of the 2 us to 5 us one at all three corners, which is why the window became 2 us to 4 us (commit c27a415).

### Present circuits

`make long-dc` on the present circuits (2026-12-24, tree of commit fd2fb0d, log build/crossings/long_dc.log) gave:

| Corner | Window, 2 to 4 us | Whole run, 2 to 30 us | Window less whole run | Time of the run |
|---|---|---|---|---|
| tt | 0.41 mV | 0.17 mV | -0.24 mV | 583 s |
| slow_cold | 0.41 mV | 0.02 mV | -0.43 mV | 627 s |
| fast_hot | 0.59 mV | 0.32 mV | -0.26 mV | 545 s |

The column "Window less whole run" is the signed difference of the two mean voltages (window_shift_mv), and the two error columns are their distances from 0.900 V. The window is confirmed within 1 mV at every corner, and each window figure equals the CI run's dc_error at that corner within 0.003 mV. The slow_cold disagreement of the earlier run (1.5 mV) does not appear with the double-tail comparator.

## CPU time

Each time below is the "Total elapsed time" that `rusage totalcputime` prints at the end of the run. This ngspice build prints elapsed rather than CPU time, so a run that waited for a core counts the wait. The crossing runs went three at a time on the 8-core machine, beside other simulations of the project (among them the 40 us step run from 06:58).

| Runs | Count | Time of each run | In all |
|---|---|---|---|
| step at the crossings | 5 | 453 to 550 s | 43.3 min |
| dc at the crossings | 5 | 102 to 125 s | 9.1 min |
| kick at the crossings | 5 | 68 to 78 s | 6.0 min |
| offset at the crossings | 10 | 3.9 to 6.3 s | 0.8 min |
| array at the crossings | 5 | 5.7 to 7.1 s, analysis time only | 0.5 min |
| comparator_delay at the crossings | 5 | not printed | |
| step at fast_cold, 40 us | 1 | 1227 s | 20.5 min |
| step at the sign-off corners, CI of fd2fb0d | 3 | 385 to 408 s | 19.9 min |
| dc at the sign-off corners, CI of fd2fb0d | 3 | 85 to 108 s | 4.7 min |
| kick at the sign-off corners, records | 3 | 70 to 73 s | 3.6 min |
| comparator_delay at the sign-off corners, records | 3 | not printed | |
| long dc of 05:17, StrongARM comparator | 3 | 519 to 676 s | 29.9 min |
| refused vsel and fbb runs of the same | 6 | 2.4 to 3.3 s | 0.3 min |

The array deck prints only ngspice's analysis time (`rusage time`), without the time to read the netlist. The comparator_delay deck prints no time at all. Its crossing runs took 12 to 15 s each from the deck being written to the end of the log (file times in build/int/cdx_CROSSING), and its records runs about 9 s. The crossing step runs took 453 to 550 s against 385 to 408 s for the same deck at the sign-off corners. The full extraction of the array is one difference and the load on the machine another, and these runs do not separate the two.
