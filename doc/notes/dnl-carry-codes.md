# DNL at the carry codes

The array's DNL with mismatch is the most expensive bench of the regulator's configuration: 20 samples of the 256-code sweep took 43.4 of CI's CPU-minutes. The regulator's configuration now sweeps only the codes at the carries of the binary groups, and the switch_array configuration keeps all 256 codes at its three corners.

## Why the carry codes are enough

With VOUT held, the current at code c is the leakage plus the current of every group whose bit is set in c. Going from c to c + 1 clears the ones below the lowest zero bit of c and sets that bit, so the step depends only on the position j of that bit: it is the current of group j less that of groups 0 to j - 1. A binary array therefore has eight step classes, and any one step of each class gives all 255 steps. For example, 200 to 201 is the same class as 0 to 1, and 191 to 192 the same as 63 to 64.

| Class | Steps in the sweep | Steps of the class from 0 to 255 |
|---|---|---|
| 0 | 0 to 1, 2 to 3 | 128 |
| 1 | 1 to 2 | 64 |
| 2 | 3 to 4 | 32 |
| 3 | 7 to 8 | 16 |
| 4 | 15 to 16 | 8 |
| 5 | 31 to 32 | 4 |
| 6 | 63 to 64 | 2 |
| 7 | 127 to 128 | 1 |

The sweep holds the sixteen codes 0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128 and 255, and the LSB is (I(255) - I(0)) / 255 as in the full sweep. Note that the superposition holds only as far as the array's currents do not depend on each other. The battery's 0.2 Ohm moves vin by 0.8 mV over full scale, and the comparison below shows how far that and the simulation's own noise move the figures.

## Deck, stimulus and script

benches/dnl.sp and benches/dnl_carry.sp differ only in their title and their stimulus. Everything else is in benches/dnl.inc: the circuit, the refusal of forward body bias, the transient, and the read-out of each code's current from 4 ns to 1 ns ahead of the rising edge that ends its cycle (see the note on the dnl testbench). The stimulus sets how many codes there are and which edge ends the first one's cycle. At the start of each window the deck reads the code back from the controller's outputs, and it writes that code beside the current (array_current.txt) and beside the gates (gate_sample.txt).

`scripts/dnl_stimulus.py OUTPUT --codes carry` writes the carry stimulus (`make stimulus` writes both). A code's cycle is 25 ns when it is the first, when the edge into it turns on group 3 or above, or when it turns on more than one group at once, and 15 ns otherwise. In the full sweep every edge turns on exactly one group, so the rule gives the same 32 long cycles as before. In the carry sweep the codes 7, 15, 31 ... 255 follow an edge where several groups turn on together, so 12 of the 16 cycles are long and the sweep lasts 461 ns against 4,261 ns.

scripts/dnl.py takes the codes from the file, so it handles either sweep. It fails unless the codes are whole numbers rising from 0 to 255, the code columns agree, the gate file holds the same codes, and a step of every class is present. It prints the same figures as before, and dnl_worst_code is the code above the worst step.

## Accuracy and run time at nominal

`signoff sim signoff/lovdropreg.toml dnl --corner tt --samples 0 --at vdd=1.1 --at fbb=0` (2026-12-24) gave dnl_max_lsb 0.0177 (code 64), lsb_ua 16.348, leakage_ua 0.068 and gate_residue_mv 0.039, in 18.2 s of ngspice time and 966 points. Note that without `--at fbb=0` this command runs nothing but the body bias rows, because `--samples 0` leaves out the sampled rows, and the deck refuses those. The full sweep on the same tree (`signoff sim` with a copy of switch_array's configuration, see Open items) gave 0.0256 (code 193), 16.347 uA and 0.068 uA in 163.6 s and 10,226 points, with every one of the sixteen codes within 0.006 LSB of the carry run. The full sweep's worst step, 192 to 193, is of class 0. Without mismatch the 128 steps of that class should be equal, and the full sweep reads them from -0.026 to +0.008 LSB, so this is the readings' own scatter. The carry sweep reads its two class 0 steps as +0.005 and +0.004 LSB.

The signoff run of the same copy of switch_array's configuration gave the full sweep's array_dnl as 0.0256 LSB at tt, 0.0569 at slow_cold and 0.0197 at fast_hot, in 180 s, 183 s and 177 s (two runs at a time).

## Comparison on the mismatch samples

`make dnl-compare` runs both sweeps on the regulator's 20 mismatch samples at tt and VIN 1.1 V, two runs at a time, and writes build/dnl_compare/table.md. Both draw the same seeds, because the two decks hold the same devices in the same order.

The run of 2026-12-24 (`make dnl-compare`, on the tree of commit d44637d) gave every sample monotonic in both sweeps and the same worst sample, sample 7, with 0.1872 LSB from the carry codes and 0.1902 LSB from all codes (the CI run of commit 1264ea1 gave 0.191 LSB there). Sample by sample the two worst figures differ by at most 0.0107 LSB and by -0.0030 LSB on average. The carry sweep reads a little lower because the full sweep takes the largest of 255 readings, each with its own scatter of up to a few hundredths of an LSB, where the carry sweep takes the largest of nine. In six samples the full sweep's worst step sits at a higher code. In samples 9, 10 and 15 it is of the same class as the carry sweep's (191 to 192 against 63 to 64), and in samples 2, 12 and 16 the worst figures are below 0.07 LSB and within 0.011 LSB of each other, where the scatter decides the class.

| Sample | Carry codes | Code | All codes | Code | Difference | Carry time | All-code time |
|---|---|---|---|---|---|---|---|
| 1 | 0.0787 | 64 | 0.0816 | 64 | -0.0029 | 20.571 s | 174.215 s |
| 2 | 0.0377 | 4 | 0.0393 | 192 | -0.0016 | 17.453 s | 172.632 s |
| 3 | 0.1366 | 128 | 0.1324 | 128 | +0.0042 | 18.411 s | 174.631 s |
| 4 | 0.1697 | 128 | 0.1727 | 128 | -0.0030 | 20.065 s | 158.078 s |
| 5 | 0.0475 | 32 | 0.0484 | 32 | -0.0009 | 21.432 s | 151.603 s |
| 6 | 0.0985 | 128 | 0.1012 | 128 | -0.0027 | 22.810 s | 143.213 s |
| 7 | 0.1872 | 128 | 0.1902 | 128 | -0.0030 | 20.593 s | 161.558 s |
| 8 | 0.0839 | 64 | 0.0877 | 64 | -0.0038 | 17.297 s | 140.533 s |
| 9 | 0.0895 | 64 | 0.0941 | 192 | -0.0046 | 21.872 s | 144.518 s |
| 10 | 0.1008 | 64 | 0.1090 | 192 | -0.0082 | 18.993 s | 154.234 s |
| 11 | 0.1372 | 128 | 0.1418 | 128 | -0.0046 | 20.380 s | 138.697 s |
| 12 | 0.0248 | 8 | 0.0282 | 193 | -0.0034 | 20.342 s | 145.230 s |
| 13 | 0.0307 | 128 | 0.0336 | 128 | -0.0029 | 20.508 s | 159.667 s |
| 14 | 0.0724 | 128 | 0.0739 | 128 | -0.0015 | 19.358 s | 170.604 s |
| 15 | 0.0873 | 64 | 0.0903 | 192 | -0.0030 | 20.481 s | 149.264 s |
| 16 | 0.0548 | 64 | 0.0655 | 240 | -0.0107 | 22.466 s | 160.086 s |
| 17 | 0.0393 | 64 | 0.0445 | 64 | -0.0052 | 18.993 s | 181.047 s |
| 18 | 0.0452 | 16 | 0.0450 | 16 | +0.0002 | 19.723 s | 168.082 s |
| 19 | 0.1758 | 128 | 0.1689 | 128 | +0.0069 | 22.374 s | 149.265 s |
| 20 | 0.0587 | 128 | 0.0676 | 128 | -0.0089 | 24.855 s | 153.718 s |

ngspice took 409 s for the 20 carry sweeps (952 to 1,025 points each) and 3,151 s for the 20 full sweeps (9,907 to 10,315 points each), that is 6.8 and 52.5 CPU-minutes, two runs at a time on a machine shared with other work. In the CI run of commit fd2fb0d the regulator's dnl bench took 7.0 CPU-minutes for its 22 runs (the 20 samples and the two refused body-bias runs), against 43.4 CPU-minutes for the full sweep before.

The sink has since moved from power_stage to ldo_analog, so the dnl decks hold fewer devices and the samples no longer draw the devices of the table above. In the CI run of commit fd2fb0d the carry sweep on the 20 samples gives every sample monotonic, and the worst is 0.1553 LSB (sample 12, code 128). The full sweep was not run again on these samples.

## Test mode with test_code registered

The controller now registers test_code once more on clk, so that code trails test_code by two rising edges instead of one, and passes test_en through a two-flop synchroniser. TEST_CODE_DELAY in scripts/dnl_stimulus.py holds that extra edge, and it is 1. At 1 the stimulus moves every test_code change one cycle earlier and leaves the clock and the windows where they are. The four cycles ahead of the first code are enough for the synchroniser, because the code holds 0 from reset until test mode takes over.

Before the controller changed, this was checked with a scratch cosimulation library built from a copy of the controller RTL that registers test_code and synchronises test_en in two flops reset by the synchronised reset (nominal carry sweep at tt and 1.1 V, 2026-12-24). With TEST_CODE_DELAY at 1 the codes read back were exactly the sixteen codes and every current was within 0.0075 LSB of the run with the old controller (dnl_max_lsb 0.0249 at code 128). With it left at 0 the codes read back ran one cycle late (0, 0, 1, 2 ... 128) and scripts/dnl.py refused them.

## Forward body bias is refused

The first run of the unchanged deck stopped before simulating, with "the deck of bench dnl never uses {fbb}, which this row or its corners set", because the specification now has rows at fbb = 1. Both decks now read fbb, and a run with fbb other than 0 prints "dnl: forward body bias (fbb) is not built, so this bench prints no figures" and stops. signoff then reports that the deck ran no analysis, and the rows fbb_full_scale and fbb_leakage stay unmeasured and on the open list.

## Open items

The discharge sink first sat in power_stage, which put a cell without layout into the switch_array configuration's dnl bench. It now sits in ldo_analog (note on the discharge sink), and the dnl decks hold only drawn cells.
