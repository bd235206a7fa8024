Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was shown by a worked case.
The table gives the case, its severity, the fix taken into the plan (or the
reason for none), and the test or run that covers it. Cases marked "second
review" came from a later reading of the plan and the specification, also
without simulation.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Kickback of the 12 um2 comparator inputs (20 to 45 fC per evaluation)
       on a 2 pF tap leaves 5 to 9 mV at the decision, so the DC error sum
       reaches 14.5 to 18.5 mV against 15 mV.
     - serious
     - At least 20 pF of MOS-gate decoupling on each ladder tap. Benches
       start the taps at their DC values.
     - offset bench (kick_mv printed beside offset_mv, mean -0.06 mV and
       sigma 0.12 mV over 30 samples), dc_error and dc_error_mismatch rows
       (worst 3.44 mV over 10 samples).
   * - The drawn switch array had no DRC, LVS or extraction check, because
       the only configuration is of kind models.
     - serious
     - A configuration of kind analog for switch_array with its own row,
       under a second locked limits file, before the drawing starts.
     - Not built yet (the array is not drawn). Listed as pending.
   * - 50 ns of setup slack in the 1.28 V library does not prove the
       controller at 1.1 V, where cell delays grow 2.2 to 2.8 times.
     - serious
     - Design for 70 ns, synthesise against the slow library, and check the
       routed netlist as transistors at slow_cold.
     - logic_setup_slow row (flow not built yet, pending); the synthesised
       netlist already runs as transistors in the iq bench at tt.
   * - CI's CPU time (about 172 CPU-minutes before faults, 290 with them) did
       not fit a 2-core machine within 120 minutes.
     - serious
     - A CPU table with a ceiling of 150 CPU-minutes, codes stepped every
       25 ns in the dnl bench, VOUT and taps started at their DC values,
       faults aimed at short rows.
     - The measured CPU table in the README. On the CI run of this release
       the benches took 104 CPU-minutes against 100 in the plan, with the dnl
       bench at 45 against 30 and the step bench at 17.5 against 16. The
       sign-off as a whole took 96 CPU-minutes of user time.
   * - Start-up trips over-voltage at every corner, and a stale crossing
       register trips it again at tt and fast_hot.
     - minor
     - An over event also clears the crossing register.
     - The controller's testbench (over clears the crossing register); the
       model's recovery_us (not built yet).
   * - The quiescent allotments (22.5 uA) miss the efficiency stretch row at
       2 mA (98.9 %).
     - minor
     - vin_ctrl at most 20 uA while settled at 2 mA at every corner.
     - efficiency stretch row in the load bench.
   * - The dnl bench named a test mode that ldo_analog does not have.
     - minor
     - The dnl bench runs ldo_analog with the controller in test mode.
     - dnl bench.
   * - Ripple had no budget line.
     - minor
     - A 1.5 mV line in the plan.
     - ripple stretch row in the load bench.
   * - Second review, case 1. At slow_cold after a fall from 2 mA to 20 uA
       the crossing register keeps about 166, the code sits at 0 while VOUT
       discharges for about 145 us, and the next mean (83) puts 1 mA into
       20 uA, so VOUT stays more than 15 mV high for about 125 us.
     - serious
     - The crossing register is also cleared once the code has been held at
       0 for 32 consecutive cycles.
     - The falling_load_rise row of the project's own configuration, which
       runs the controller RTL in a real-number plant through this ramp (the
       rise after the return is 43.1 mV without the clear and 0.1 mV with
       it), and the controller's testbench for the 32-cycle clear. The same
       ramp in the logic bench around the model is not built yet and is
       listed as pending.
