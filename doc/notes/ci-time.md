# CI time with the extracted array

## What failed

The CI run of commit 142ae14 (`.ci/run` on a clean clone, 2026-12-23, 8 cores) printed 31.9 minutes of wall time and 190.1 CPU-minutes, against at most 30 minutes and 150 CPU-minutes. The benches of the regulator took 173.3 CPU-minutes by ngspice's own times against 92 in the plan. The dnl bench took 79.8 against 20, the load bench 23.3 against 12 and the dc bench 27.8 against 20.

## Cause

The extracted array costs about 40% more per time point than its schematic (the nominal dc run at tt took 80 s against 59 s, `signoff sim ... dc --corner tt --samples 0`). The dnl bench cannot leave its 1 ns step limit, and every cheaper variant that was tried read the large groups less accurately and saved little time (note on the dnl testbench). The load bench now runs its 1 mA part for 12 us so that ripple comes from the settled limit cycle. The machine's speed also moved by about a third during the day, and the mismatch samples ran at 207 s to 360 s each with eight runs sharing the machine against 213 s for one nominal run alone.

## Fix so far

The step bench now ends 13 us after its step instead of 20 us, which cut it from 24.0 to 19.6 CPU-minutes. The rest is open. Candidates are a dnl bench that holds only the groups that change at each step, fewer time points in the dc and load benches, and a check of how much the 276 dummy devices of the extraction cost per point.
