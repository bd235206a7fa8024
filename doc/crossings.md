# Corner crossings

The three sign-off corners move everything together. slow_cold is ss devices at 1.1 V and 0 C with res and cap high, and fast_hot is ff devices at 1.4 V and 70 C with res and cap low. The specification's ranges also allow the cases in between, so before the corners count as closed we run each block's shortest bench once at five crossings of them. These runs are not part of CI.

## Crossings

benches/crossings.toml defines the crossings as corners of its own and holds the same cells and SPICE options as the sign-off configuration. Every crossing keeps vtop at 0.945 V and the clock at 10 MHz. The runs below simulated the gate drivers from their schematic, with two 0.5 fF wire estimates each; the configuration now takes the drawn driver's extraction, as the sign-off does, and the crossings have not been run again since (note on the gate driver layout).

| Crossing | Devices | VIN | Temperature | res and cap | Case |
|---|---|---|---|---|---|
| slow_hot | ss | 1.1 V | 70 C | high | slow and hot |
| fast_hot_low | ff | 1.1 V | 70 C | low | fast and hot at low supply |
| fast_cold | ff | 1.4 V | 0 C | low | fast and cold |
| slow_passives_low | ss | 1.1 V | 0 C | low | slow devices, fast passives |
| fast_passives_high | ff | 1.4 V | 70 C | high | fast devices, slow passives |

The benches are the comparator's decision delay (benches/comparator_delay.sp), the switch array with its drivers (benches/array.sp), the main comparator's offset (benches/offset.sp) and the loop's dc and step benches. The offset bench needs a mismatch draw, and signoff draws at least two, so the configuration has a stretch row with two samples at each crossing. The table gives sample 1.

`make -j 3 crossings` builds the netlists and runs one `signoff sim` per bench and crossing. Each run gets its own folder build/crossings/BENCH.CROSSING and the printed figures go to build/crossings/BENCH.CROSSING.log. A run whose log exists is not repeated, so delete the log to run it again.

## Results

Every figure below is from the schematics on 2026-12-23, with switch_array and switch_unit already without their estimated wire loads (the other cells keep theirs) and with the gate driver copies of the README's departures table (one on each of groups 0 to 4). The crossing columns come from `make -j 2 crossings`, except the offset row, which was run again with the same target after the fix in the note on the offset bench's first evaluation. The three sign-off corners are given for comparison. Their block rows come from `signoff sim` of a scratch configuration that includes signoff/lovdropreg.toml and adds comparator_delay.sp and array.sp as benches (`--corner tt,slow_cold,fast_hot`), and their loop rows from `signoff sim signoff/lovdropreg.toml dc --samples 0` and `signoff sim signoff/lovdropreg.toml step`, the same day on the same netlists.

| Figure | Limit | slow_hot | fast_hot_low | fast_cold | slow_passives_low | fast_passives_high | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| decision at 1 mV overdrive | within 10 ns | 7.40 ns | 4.28 ns | 2.08 ns | 7.93 ns | 2.35 ns | 3.99 ns | 7.93 ns | 2.35 ns |
| decision, one input at 0 V | | 4.66 ns | 2.80 ns | 1.33 ns | 5.27 ns | 1.47 ns | 2.58 ns | 5.27 ns | 1.47 ns |
| comparator supply | | 2.15 uA | 2.41 uA | 2.29 uA | 1.98 uA | 2.73 uA | 2.16 uA | 1.98 uA | 2.73 uA |
| array full scale | at least 3 mA at 1.1 V | 3.33 mA | 4.37 mA | 14.7 mA | 3.34 mA | 13.4 mA | 6.48 mA | 3.34 mA | 13.4 mA |
| array leakage, every unit off | at most 10 uA | 0.08 uA | 5.18 uA | 0.19 uA | 0.001 uA | 5.90 uA | 0.07 uA | 0.001 uA | 5.90 uA |
| LSB | | 13.0 uA | 17.1 uA | 57.5 uA | 13.1 uA | 52.4 uA | 25.4 uA | 13.1 uA | 52.4 uA |
| slowest gate edge | at most 8 ns | 5.53 ns | 4.29 ns | 2.21 ns | 7.04 ns | 2.51 ns | 3.57 ns | 6.84 ns | 2.50 ns |
| offset, sample 1 | | -2.18 mV | -1.54 mV | -2.32 mV | -2.23 mV | -2.23 mV | | | |
| dc error at 1 mA | at most 15 mV | 0.22 mV | 0.91 mV | 0.48 mV | 0.64 mV | 0.53 mV | 0.45 mV | 0.43 mV | 0.53 mV |
| undershoot, 20 uA to 2 mA | at most 60 mV | 37.3 mV | 32.8 mV | 25.5 mV | 37.3 mV | 26.2 mV | 30.0 mV | 37.6 mV | 25.4 mV |
| settling | within 30 us | 9.83 us | 4.59 us | 2.91 us | 11.09 us | 2.99 us | 3.84 us | 10.11 us | 2.93 us |

Every block works at every crossing and every row that applies is met, so no crossing needs a row of its own in the sign-off. The full-scale row applies at 1.1 V only, where slow_hot gives the least (3.33 mA). The offset row is a sigma over 30 samples at tt, so a single draw is not judged against it. The second draw gave between -0.19 mV and 0.42 mV at the five crossings, and the draws agree within 0.8 mV across all of them.

The closest margins are the comparator's decision and the gate edges at slow_passives_low. The comparator bench holds no resistor or capacitor of the kit, so its figures at slow_passives_low and fast_passives_high equal those at slow_cold and fast_hot. The slowest gate edge is 0.2 ns slower at slow_passives_low than at slow_cold. The edge allowance of 8 ns is stated on the extracted lines, and the estimated wire loads had added about 0.6 ns at slow_cold (7.4 ns in the Design benches table of the README), so slow_passives_low is the crossing to run again on the extracted array.

The dc error stays under 1 mV everywhere. The loop rows at the slow crossings follow slow_cold closely, because the LSB is 13 uA at all three, and fast_hot_low, where the LSB is only 17 uA, lies between tt and slow_cold.

## Array on the extracted layout

Once the array was drawn, the array bench was run again on its extraction at every crossing and corner, with the driver copies of the present power_stage (two on group 4, three on group 5). The crossings come from `signoff sim benches/crossings.toml array --corner slow_hot,fast_hot_low,fast_cold,slow_passives_low,fast_passives_high` and the corners from the same bench in a scratch configuration that gives switch_array its layout, both on 2026-12-23.

| Figure | Limit | slow_hot | fast_hot_low | fast_cold | slow_passives_low | fast_passives_high | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| array full scale | at least 3 mA at 1.1 V | 3.46 mA | 4.61 mA | 15.8 mA | 3.48 mA | 14.3 mA | 6.83 mA | 3.48 mA | 14.3 mA |
| array leakage, every unit off | at most 10 uA | 0.08 uA | 5.18 uA | 0.19 uA | 0.001 uA | 5.91 uA | 0.07 uA | 0.001 uA | 5.91 uA |
| LSB | | 13.6 uA | 18.0 uA | 61.8 uA | 13.6 uA | 56.0 uA | 26.8 uA | 13.6 uA | 56.0 uA |
| slowest gate edge | at most 8 ns | 6.19 ns | 4.70 ns | 2.47 ns | 7.77 ns | 2.66 ns | 3.89 ns | 7.78 ns | 2.68 ns |

The slowest edge stays within 8 ns everywhere, with about 0.2 ns to spare at slow_cold and slow_passives_low (gate7). The extraction gives about 4% more full scale than the schematic (3.48 mA against 3.34 mA at slow_cold). The cause was not looked into.

## Long dc runs

The dc bench averages VOUT from 2 us to 5 us after it releases a preloaded code, which holds only a few limit cycles. To check that window we ran the same deck for 30 us at the three sign-off corners and compared the window with the mean over the whole settled run (2 us to 30 us). The length is the deck's parameter tdc, 5 us unless set, and the longer figures are printed only when tdc is longer than the window. `make long-dc` runs

    signoff sim signoff/lovdropreg.toml dc --samples 0 --at tdc=30u -j 3 --out build/crossings/long_dc

These runs were made on 2026-12-23 on the schematics with the estimated wire loads of switch_array and switch_unit still in, the netlists of the CI run of commit 5cccf78, and their windows repeat that run's figures exactly.

| Corner | Window, 2 to 5 us | Whole run, 2 to 30 us | Window less whole run | CPU of the run |
|---|---|---|---|---|
| tt | 0.99 mV | 0.30 mV | 0.70 mV | 270 s |
| slow_cold | 0.59 mV | 0.21 mV | 0.38 mV | 278 s |
| fast_hot | 0.53 mV | 0.22 mV | 0.31 mV | 232 s |

The window is confirmed within 1 mV at every corner. It reads high at all three, because it still holds the end of the transient that the bench starts with. The code is 0 until the reset synchroniser lets go, so the 1 mA load pulls VOUT about 3.5 mV down before the preloaded code reaches the array (see the note on the load bench's ripple). The windowed figure is therefore the more pessimistic one. It is also sensitive to small changes of the circuit for the same reason. Without the array's wire loads the window at tt gives 0.45 mV instead of 0.99 mV (Results above).

The same target was run again on 2026-12-23 on the final state of this stage: the extracted array, the driver copies of the present power_stage, no estimated wire loads, and the dc bench that starts VOUT at the vref that its first run reads (see the note on the dc bench start).

| Corner | Window, 2 to 5 us | Whole run, 2 to 30 us | Window less whole run | CPU of the run |
|---|---|---|---|---|
| tt | 0.72 mV | 0.27 mV | 0.44 mV | 511 s |
| slow_cold | 0.46 mV | 0.07 mV | 0.54 mV | 502 s |
| fast_hot | 0.46 mV | 0.24 mV | 0.22 mV | 457 s |

The window is again confirmed within 1 mV at every corner, and again reads a little high.

## CPU time

The CPU time of every run is the elapsed time that ngspice reports at the end of its run. The runs shared the 8-core machine with other work, two or three of them at a time, so the figures include some waiting for a core.

| Runs | Count | CPU of each run | CPU in all |
|---|---|---|---|
| step at the crossings | 5 | 184 to 257 s | 18.6 min |
| dc at the crossings | 5 | 40 to 66 s | 4.3 min |
| array at the crossings | 5 | about 2 s | 0.2 min |
| offset at the crossings, after the fix | 10 | 2.7 to 3.4 s | 0.5 min |
| comparator_delay at the crossings | 5 | under 3 s | 0.2 min |
| long dc | 3 | 232 to 278 s | 13.0 min |
| step at the sign-off corners | 3 | 201 to 258 s | 11.9 min |
| dc at the sign-off corners | 3 | 51 to 68 s | 3.1 min |

The comparator_delay deck prints no CPU time, and the five runs took 10 s of user time together in one earlier `signoff sim` of the same configuration.
