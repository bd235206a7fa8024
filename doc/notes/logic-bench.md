# Logic bench

The logic bench (`make -s logic-bench`) runs two Icarus simulations and prints one figure from each. The first is a self-checking testbench of the controller RTL in the loop with the real-number plant of the model, and prints `failures`. The second resets the synthesised gate netlist and prints `unknown_outputs`. The bench exits non-zero when either simulation stops before its last line.

## Loop testbench

benches/logic/ldo_ctrl_logic_tb.sv holds its own reference of the controller's case table, written from the table and not from the RTL. At every rising edge the reference takes the same comparator decisions and pins as the controller, and at the following falling edge the code, the crossing register and test_cmp are compared with it. After a mismatch the reference takes the controller's state, so each later cycle is judged on its own step. The plant is model/ldo_plant.sv with its built-in typical set.

The testbench runs four stretches of operation in a row:

| Run | What it does | Own check |
|---|---|---|
| start-up | VOUT from 0 V at 20 uA, reset released at 1 us, at most 800 us | an over-voltage event happens, then VOUT stays within 15 mV of VREF for 200 us |
| reset in a step | settled at 20 uA, reset held for 50 cycles, then a 2 mA step with reset asserted 12 cycles into it | code 0 within 1 ns of rst_n falling, then VOUT within 15 mV of VREF for the last 100 us |
| test mode | test_code walked through six values, then code 200 at the load it carries, and the loop released | code equals test_code one edge later |
| falling load | 2 mA ramped to 20 uA over 14 us, then 20 uA for 386 us | VOUT at most 15 mV above VREF after its first return to VREF |

The test-mode run sets the load to the plant's current at code 200, which is above the 2 mA maximum. We do this so that the codes at the crossings after the exit sit near 200 and their nine-bit sums carry. At the end of that run, below and under are forced high for exactly one edge after an edge with below low. This is the one case that the plant cannot reach, because VOUT would have to fall 22.5 mV in one cycle.

Each case of the table must be reached at least once, or the testbench counts a failure. The cases are over with a crossing register in use, under below and at the clamp, crossings in both directions with and without a carry and with an odd sum, below and above with and without their clamps, the clear after 32 cycles at code 0, test mode, the first mean after test mode, under at a crossing, and the first edge after reset with VOUT between VREF_L and VREF.

## Reset test

benches/logic/ldo_ctrl_reset_tb.sv resets eight copies of build/synth/ldo_ctrl.v. Each copy starts its comparator latches at a different one of the eight levels, and from the first edge they all read VOUT at 0 V. test_en is low and test_code is x. rst_n is released at 1 us, 50 ns before a rising edge, as in the start-up bench. Every output bit of every copy is sampled twice a cycle from 25 ns until 40 cycles after the release. `unknown_outputs` is the number of the nine output bits (code[7:0] and test_cmp) that were x or z in any copy at any sample.

The cells are the kit's timing models rather than the FUNCTIONAL ones. The functional flops add a unit delay and leave out the notifier, so their x behaviour is a simplified copy. Icarus evaluates no timing checks, and it makes the delayed nets of $setuphold and $recrem plain copies of the inputs, so nothing floats. Note that in the kit's powered UDPs the notifier rows are commented out, so a violated recovery check would not show x in either flavour. This is why the release is placed away from a clock edge.

As a check of the test itself, holding rst_n high from the start gave `unknown_outputs = 8` (the whole code), and test_en at x gave 9.

## Figures

From `make -s logic-bench` on 2026-12-23, with the plant's typical set typed in from the tt block runs:

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| start-up, VOUT at VREF_L after reset | 10.5 us |
| start-up, VOUT held within 15 mV from | 163.4 us after the first over-voltage event |
| falling load, VOUT above VREF after its return | 0.14 mV at most |

The bench took 12 s of CPU. `signoff sim` with the bench added to a copy of the configuration gave both rows met at tt on the same day.

## Planted and trial slips

Each slip was applied to a copy of rtl/ldo_ctrl.sv and run through the loop testbench on 2026-12-23.

| Slip | failures |
|---|---|
| mean from bits 7 to 1 of the sum (the planted fault) | 74 |
| under steps by 4 | 104 |
| over keeps the crossing register | 163 |
| no clear after 32 cycles at code 0 | 473 |
| zero counter 4 bits wide (clear after 16 cycles) | 3 |
| test mode does not load the crossing register | 4 |
| code - 1 wraps at 0 | 523 |
| below_prev reset to 0 | 1 |
| crossing register written at a crossing under under | 1 |
| below_prev held during test mode | 2 |
| mean rounded up | 418 |
| test_cmp not gated by test_en | 4598 |
| zero counter not cleared on a crossing cycle | 0 (missed) |

The last slip was not caught, because none of the runs reaches a state in which it changes the code or the crossing register.
