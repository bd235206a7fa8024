# CI time with the extracted array

## What failed

The CI run of commit 142ae14 (`.ci/run` on a clean clone, 2026-12-23, 8 cores) printed 31.9 minutes of wall time and 190.1 CPU-minutes, against at most 30 minutes and 150 CPU-minutes. The benches of the regulator took 173.3 CPU-minutes by ngspice's own times against 92 in the plan. The dnl bench took 79.8 against 20, the load bench 23.3 against 12 and the dc bench 27.8 against 20.

## Cause

The extracted array costs about 40% more per time point than its schematic (the nominal dc run at tt took 80 s against 59 s, `signoff sim ... dc --corner tt --samples 0`). The dnl bench cannot leave its 1 ns step limit, and every cheaper variant that was tried read the large groups less accurately and saved little time (note on the dnl testbench). The load bench now runs its 1 mA part for 12 us so that ripple comes from the settled limit cycle. The machine's speed also moved by about a third during the day, and the mismatch samples ran at 207 s to 360 s each with eight runs sharing the machine against 213 s for one nominal run alone.

## Fix

Three cuts were made, each checked on single runs at one corner (`signoff sim signoff/lovdropreg.toml BENCH --corner tt`, or plain ngspice on the deck that it writes, 2026-12-23, two to four runs sharing the machine).

**The simulated netlist of the array.** Both configurations now simulate the project's own netlist of the array (`extracted` on the cell), which `make extract` writes from Magic's flat extraction with scripts/lean_extraction.py. It leaves out the 276 dummy and spare devices, whose four terminals are all on vin and which carry no current, and the 3,698 couplings under 0.1 fF, which hold 47 fF of the 2,708 fF that Magic extracts. Each of those small couplings joins an inner node of a unit stack to vin, vout or a gate line and adds entries to the matrix for almost no charge. LVS still matches Magic's own extraction, and signoff's pex check accepts the netlist with its 2,660 fF. On the nominal dnl run at tt the full extraction took 195 s, the netlist without the dummies 163 s and the lean netlist 106 s, all with 11,415 points, and no code current moved by more than 0.0007 LSB. On the step bench at tt the full extraction took 342 s and the lean netlist 274 s, with the same undershoot (29.887 mV) and settling (3.780 us against 3.782 us).

**The dnl bench's code period.** A code that turns on group 3 or a larger group keeps the 25 ns cycle, and every other code gets 15 ns, so the sweep takes 4.26 us instead of 6.5 us (note on the dnl testbench). The nominal run at tt took 85 s with 9,189 points against 120 s for the uniform sweep on the same lean netlist.

**The step bench's length.** The step bench ends 9 us after its step instead of 13 us, and its final window is the last 2 us. The slowest settling is now 6.11 us at slow_cold (undershoot 38.37 mV), and tt gives 28.88 mV and 3.77 us. The taps now start at the ladder's own operating point, as in the dc and load benches.

## Result

The CI run of commit 55350ed (`.ci/run` on a clean clone, 2026-12-23, 8 cores) printed 24.3 minutes of wall time and 134.9 CPU-minutes. The benches of the regulator took 124.3 CPU-minutes by ngspice's own times. The dnl bench took 52.6 of them, 2.6 minutes for each mismatch sample with eight runs sharing the machine, against 85 s for the nominal run alone, so it is still the largest line.

The model, logic and flow benches and their two faults came next, and to make room for them the iq bench now averages from 2 us to 4 us and the 2 mA part of the load bench ends at 4 us, each 1 us shorter. The CI run of commit 439bf8f, with every part of the specification built, printed 22.2 minutes of wall time and 122.0 CPU-minutes. Its dnl bench took 36.9 CPU-minutes against 52.6 in the run of 55350ed on an unchanged deck, so the machine's speed still moves by about a third from run to run, and the margin to 150 CPU-minutes is about that much. The next run, of commit 4cc03ca with only documents and plots changed, printed 24.3 minutes and 140.6 CPU-minutes, with the dnl bench at 48.9.

The CI run of commit 23b4fb9, which draws the gate driver and simulates its extraction, printed 21.8 minutes of wall time and 126.0 CPU-minutes, with the dnl bench at 44.5 CPU-minutes of the regulator's 105.5. The run of commit 1264ea1, which only drops a second extraction of the driver, printed 22.9 minutes and 129.0 CPU-minutes, with the dnl bench at 43.4 of the regulator's 106.9.

## The fast way down

The fourth comparator, the release in the step bench and the start-up's run past its first peak added simulated time, and the plan's table for them came out about 10 CPU-minutes over. These cuts were made, each checked on single runs (`signoff sim signoff/lovdropreg.toml BENCH --corner CORNER`, 2026-12-24):

- The dnl bench's mismatch samples sweep the sixteen carry codes (note on the DNL at the carry codes), which took the bench from 43.4 to 7.0 CPU-minutes. The switch_array configuration keeps all 256 codes at its three corners.
- The dc bench's closed-loop run ends at 4 us with its window from 2 us, where it ran to 5 us. `make long-dc` on the present circuits places the window within 0.43 mV of the 30 us mean at every corner (doc/crossings.md).
- The quiescent bench runs 3 us with its window from 1.5 us, where it ran 4 us.
- The start-up bench ends 0.5 us after VOUT first falls back below VREF, which holds the peak, instead of running a fixed length.
- The release is chained in the step bench after its 2 mA window, so it pays for no settling of its own, and the step bench's length is a parameter (tend, 18 us) for runs that follow a slow release to its end.

Two option changes were tried on the dc bench at tt, on the earlier StrongARM main comparator, and rejected. chgtol 1e-13 moved dc_error from 0.72 mV to 1.75 mV, and a step limit of 50 ns moved it to 9.06 mV, both with no change to the circuit.

The CI run of commit fd2fb0d printed 27.5 minutes of wall time on 8 cores and 123.0 CPU-minutes: build 0.2, tests 0.9, the switch_array configuration 8.2 and the regulator's configuration 113.6 CPU-minutes. The benches of the regulator took 90.0 CPU-minutes by ngspice's own times. The wall time is longer than its CPU time would suggest. signoff starts the project's own commands (the model, logic and flow benches) after every deck has started, and the flow bench, which takes about 10 CPU-minutes on one core, ran alone for its last 6 minutes. The next cut of wall time is therefore in the flow bench's transistor run of the routed controller (note on the flow and routed-netlist run).

## The machine's speed and the two configurations at once

**What failed.** The CI run of commit 96403f7, which changed only documents after fd2fb0d and the load bench's 2 mA ramp, printed 34.6 minutes of wall time and 168.4 CPU-minutes (build 0.4, tests 1.6, switch_array 14.7, the regulator 151.7), against at most 30 minutes and 150 CPU-minutes. Its benches took 128.9 CPU-minutes against 90.0 in the run of fd2fb0d.

**Cause.** The machine was slower, not the benches. The switch_array configuration's dnl run at tt, an unchanged deck, took 295 s in that run against 163 s in the run of fd2fb0d, and 252 s when it was run again alone at 14:40 the same day. The nominal dc deck at tt, run again alone with signoff's own start-up file later that afternoon, took 84 s, and eight copies of it at once took 94 s to 102 s each, so eight runs sharing the machine cost only about 1.2 times one run alone at that hour. The regulator's configuration also started only after the array's had ended (5 minutes), and its flow bench, which signoff starts after every deck has started, ran alone for its last 10 minutes, the stock flow 225 s of it and the routed netlist's transistor run 380 s.

**What was tried.** Looser tolerances in the routed netlist's transistor run, all four decks at once with two other runs beside them, each against the unchanged deck (3,708 points, 336 s): reltol 2e-3 took 253 s for 2,440 points but changed 5 sampled output levels, so it was rejected; vntol 1e-4 with abstol 1e-10 (331 s) and a 10 ns step limit (333 s) saved too little to take. Setting the first dc run's parameters in the deck instead of by alterparam and reset saved about 1.5 s of a 90 s run with signoff's start-up file and gave the same error_mv (2.2726 mV on mismatch sample 1), so it was not taken either.

**Fix.** .ci/run starts both configurations at once, the array's with three cores (its three long dnl runs), and prints the array's log after the regulator's. The array's runs fill cores that the regulator leaves idle while its flow bench runs alone. flow/run.sh gives the stock flow four threads instead of two, for pin access and routing. Run with four threads and one other run on the machine (`flow/run.sh`, 2026-12-24), the flow took 163 s, global routing 20 s at 311% of one core and detailed routing 78 s at 155%, against 225 s, 41 s at 192% and 109 s at 134% in the CI run of 96403f7 with two threads; the machine's speed differs between the two, so the share of the threads in that gain was not measured. The routed database was the same byte for byte, and so were the slacks. No bench and no figure changed.

**Result.** The CI run of commit f052aba (`.ci/run` on a clean clone, 2026-12-24, 15:21 to 15:49) printed 27.8 minutes of wall time on 8 cores and 149.5 CPU-minutes: build 0.3, tests 1.0, the switch_array configuration 10.8 and the regulator's configuration 137.4. The benches of the regulator took 111.5 CPU-minutes by ngspice's own times, and every figure equalled the run of fd2fb0d but the load bench's regulation and efficiency, which its 2 mA ramp changed. Its machine was between the two earlier ones in speed: the nominal dc run at tt took 117 s to 166 s with eleven runs sharing it, and the routed netlist's transient 417 s against 336 s with six runs sharing the machine earlier that afternoon. The flow bench started 13 minutes into the regulator's configuration and ran for 10 minutes, so the wall time is still set by it, and the CPU time has half a CPU-minute to spare at this speed. The next cuts are those named above for the flow bench. The step bench's 6 us after the release is not one: in the release plot at tt of this run, VOUT still rises by about 4 mV from 14 us to 16 us, so a run ending at 16 us would fail its own drift check of the last 2 us (read from the plot, not run).

**Still open.** The CI run of commit 62a94ee (`.ci/run` on a clean clone, 2026-12-24, 16:05 to 16:32), whose only changes were to this note and a needless `rm` in .ci/run, printed 26.6 minutes of wall time and 153.7 CPU-minutes (build 0.3, tests 1.4, switch_array 12.0, the regulator 140.0), with every figure equal to the run of f052aba. The CPU limit is met or missed by the machine's speed alone, so it stands in signoff/pending. Every bench now simulates only the time that its figures read: the dc bench's open-loop estimate and its 2 us window, the load bench's four windows, the step bench's release with its drift check, the start-up to 0.5 us past its peak and the quiescent window. A cut of ten or more CPU-minutes would have to shorten one of those windows and move its figure, such as the 12 us over which the load bench reads the 1 mA ripple (0.77 mV at slow_cold over 2 us to 12 us against 0.48 mV over 2 us to 8 us, from the load_mid.txt files of the run of 96403f7), or make each time point cheaper.

