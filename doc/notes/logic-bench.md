# Logic bench

The logic bench (`make -s logic-bench`) runs two Icarus simulations and prints one figure from each. The first is a self-checking testbench of the controller RTL in the loop with the real-number plant of the model, and prints `failures`. The second resets the synthesised gate netlist and prints `unknown_outputs`. The bench exits non-zero when either simulation stops before its last line.

## Loop testbench

benches/logic/ldo_ctrl_logic_tb.sv holds its own reference of the controller's case table, written from the table and not from the RTL. The reference covers the whole table: over, under, the quartering at the first exit from under after reset, the halving above VREF_U with upper ignored for the two edges after it, the crossings, the single steps, the sink, the clear after 32 cycles at code 0, and test mode behind its synchroniser and test_code register. At every rising edge the reference takes the same comparator decisions and pins as the controller, and at the following falling edge the code, the crossing register, sink and test_cmp are compared with it. After a mismatch the reference takes the controller's state, so each later cycle is judged on its own step.

The plant is model/ldo_plant.sv with its built-in typical set, which is typed in from the model bench's block runs at tt (doc/model.md, Typical set). Up to commit fd2fb0d the set held estimates for the upper comparator and the discharge sink (the main comparator with its tap 7.5 mV higher, and a sink of 1.6 mA at 0.9 V falling linearly to zero at 0 V), and the comparators' figures of 2026-12-23.

The testbench runs these stretches in a row:

| Run | What it does | Own check |
|---|---|---|
| start-up | VOUT from 0 V at 20 uA, reset released at 1 us, at most 800 us | exactly one quartering, then VOUT within 15 mV of VREF for 200 us |
| reset in a step | settled at 20 uA, reset held for 50 cycles, then a 2 mA step with reset asserted 12 cycles into it | code 0 and sink off within 1 ns of rst_n falling, then VOUT within 15 mV of VREF for the last 100 us |
| reset while regulated | settled at 20 uA, reset held for 3 cycles, then a 2 mA step | a crossing after the release, an exit from under in the step, no quartering, VOUT within 15 mV of VREF for the last 100 us |
| test mode | test_code walked through six values, then code 200 at the load it carries, and the loop released | code equals each test_code one edge after it was registered |
| test exits | test_en released 100 times, 0.5 ns to 99.5 ns after a rising edge in 1 ns steps | see below |
| falling load | 2 mA ramped to 20 uA over 14 us, then 20 uA for 386 us | VOUT at most 15 mV above VREF after its first return to VREF |
| release to 20 uA | settled at 2 mA, the load released in one cycle | at least one halving, VOUT within 15 mV of VREF for the last 150 us |
| release to 1 mA | the same to 1 mA | exactly one halving, VOUT within 15 mV of VREF for the last 150 us |
| overload | the load 1% above full scale with the code at 255 | code 255 at the end |
| forced over | five single edges at 1 mA (see below) | |
| random | 5,000 cycles of drawn decisions (see below) | |

The test-mode run sets the load to the plant's current at code 200, which is above the 2 mA maximum. We do this so that the codes at the crossings after the exit sit near 200 and their nine-bit sums carry. At the end of that run, below and under are forced high for exactly one edge after an edge with below low, because the plant cannot make VOUT fall 22.5 mV in one cycle.

In the test exits, test_code moves from 120 to 135 at the same instant as test_en falls, so the two codes differ in every bit. The code after the last edge in test mode must be one of the two, and the crossing register must hold it. The first crossing after the exit must then take its mean from that code, unless over or upper comes first. This checks the synchroniser and the test_code register from every phase of the clock, as far as an RTL simulation can. Metastability itself is outside it.

Five cases need two decisions that the plant cannot give at one edge, and each is forced for exactly one edge at 1 mA: over alone (with upper), over with under, over at an upward crossing, over at a downward crossing, and over with below and no crossing. The edge before is chosen so that the crossing is or is not there, with the sink off.

The random stretch forces below, under, over and upper to values drawn independently at every cycle (probabilities 50%, 20%, 5% and 30%), toggles test_en with 2% probability per cycle and draws a new test_code with 10%, from a fixed seed. Every cycle is checked against the reference as in the other runs.

Apart from the reference, a watch checks the rule that the sink holds the code down. At every edge that starts with the sink on and below low, outside test mode and outside forced or random decisions and the edge after them, the sink must stay on and the code must not rise. The forced and random decisions are left out because they can give over with below high, after which the table itself releases the sink at the next upward crossing.

Each case of the table must be reached at least once, or the testbench counts a failure. The list holds 34 cases: over with a crossing register in use, turning the sink on, and in each of the five forced combinations; under below and at the clamp; the quartering, an exit from under with the quartering used or disarmed, and an exit after reset with the quartering disarmed by a crossing; upper halving and loading the crossing register, upper ignored at the first and at the second edge after a halving, and a new halving at the third; crossings in both directions, with and without a carry and with an odd sum; below and above with and without their clamps; the sink held above VREF and released by a downward crossing; the clear after 32 cycles at code 0; test mode, test mode turning the sink off and clearing the halving history, and the first mean after test mode; under at a crossing; and the first edge after reset with VOUT between VREF_L and VREF.

## Reset test

benches/logic/ldo_ctrl_reset_tb.sv resets sixteen copies of build/synth/ldo_ctrl.v. Each copy starts its four comparator latches (below, under, over and upper) at a different one of the sixteen levels, and from the first edge they all read VOUT at 0 V. test_en is low and test_code is x. rst_n is released at 1 us, 50 ns before a rising edge, as in the start-up bench. Every output bit of every copy is sampled twice a cycle from 25 ns until 40 cycles after the release. `unknown_outputs` is the number of the ten output bits (code[7:0], sink and test_cmp) that were x or z in any copy at any sample, and the code and sink must be zero while rst_n is low.

The cells are the kit's timing models rather than the FUNCTIONAL ones. The functional flops add a unit delay and leave out the notifier, so their x behaviour is a simplified copy. Icarus evaluates no timing checks, and it makes the delayed nets of $setuphold and $recrem plain copies of the inputs, so nothing floats. Note that in the kit's powered UDPs the notifier rows are commented out, so a violated recovery check would not show x in either flavour. This is why the release is placed away from a clock edge.

As a check of the test itself, on 2026-12-24 a copy that held rst_n high from the start gave `unknown_outputs = 10`, and a copy with test_en at x gave 9 (sink stays known, because test mode and under both turn it off).

## Figures

From `make -s logic-bench` on 2026-12-24, with the typical set from the block runs (the set of commit fd2fb0d, with the estimates, gave the figures in brackets, and the logic bench of that commit's CI run printed the same):

| Figure | Value |
|---|---|
| failures | 0 (0) |
| unknown_outputs | 0 (0) |
| start-up, VOUT at VREF_L after reset | 10.5 us (10.5 us) |
| start-up, VOUT above VREF | 7.97 mV at most, no edge with over (8.69 mV) |
| reset in a step, VOUT held within 15 mV from | 5.9 us after the step (5.9 us) |
| reset while regulated, VOUT held within 15 mV from | 3.2 us after the step (3.1 us) |
| falling load, VOUT above VREF after its return | 0.00 mV at most (0.14 mV) |
| release to 20 uA, VOUT above VREF | 9.55 mV at most (10.46 mV above its settled value), 2 halvings (10.44 mV, 10.70 mV, 2 halvings) |
| release to 1 mA, VOUT above VREF | 8.12 mV at most (9.04 mV above its settled value), 1 halving (8.39 mV, 8.65 mV, 1 halving) |

In both releases VOUT never left VREF +- 15 mV. The start-up no longer reaches VREF_H: the quartering at the exit from under takes the code from 255 to 63, and upper catches what is left of the overshoot. The bench took 40 s of CPU, against 12 s before the new runs, and most of it goes to the plant's 100 steps per cycle.

## Planted and trial slips

Each slip was applied to a copy of rtl/ldo_ctrl.sv under build/ and run through the loop testbench on 2026-12-24, by a script that compiles `benches/logic/ldo_ctrl_logic_tb.sv model/ldo_plant.sv` with the copy in Icarus and reads `failures` from the run. A run that did not reach its last line would have counted as a failed run, and none did. These runs used the typical set of commit fd2fb0d and were not repeated with the present one, except fault_logic, which every sign-off runs.

| Slip | failures |
|---|---|
| mean written as (code + crossing) >> 1 in eight bits (the planted fault) | 300 |
| mean from bits 7 to 1 of the sum (the planted fault before) | 300 |
| under steps by 4 | 692 |
| over keeps the crossing register | 114 |
| no clear after 32 cycles at code 0 | 757 |
| zero counter 4 bits wide (clear after 16 cycles) | 5 |
| test mode does not load the crossing register | 2932 |
| code - 1 wraps at 0 | 1525 |
| below_prev reset to 0 | 4 |
| crossing register written at a crossing under under | 112 |
| below_prev held during test mode | 124 |
| mean rounded up | 1490 |
| test_cmp not gated by test mode | 10936 |
| zero counter not cleared on a crossing cycle | 0 (missed) |
| upper not ignored after a halving | 466 |
| upper ignored at one edge after a halving only | 293 |
| sink not held (turned off in the otherwise case) | 117 |
| quarter never disarmed by a crossing | 1 |
| quarter applied at every exit from under | 1281 |
| test_en used unsynchronised | 1666 |
| upper does not load the crossing register | 375 |
| test mode leaves the sink as it was | 503 |

The two forms of the lost carry give the same count, because both take bits 7 to 1 of the eight-bit sum.

The zero counter slip is still missed. It lets the counter run on at an edge that crosses VREF with a nonzero code, where it should restart. That moves the clear after 32 cycles at code 0 only if the same edge brings the code to 0 and leaves a nonzero value in the crossing register. Every case of the table that takes the code to 0 also writes 0 into the register (over, a halving of code 1, a mean of 0) except the quartering of code 1 to 3. A quartering at a crossing needs VOUT to leave VREF_L and pass VREF within one cycle, which the plant cannot do, and the random stretch never has the quartering armed.

The disarming slip is caught once, at the exit from under in the run with a reset while regulated. That is the only run in which a crossing comes before the first exit from under after a reset.
