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
     - The switch_array configuration in CI: zero DRC errors in KLayout
       and Magic and an LVS match on the drawn array, array_dnl on its
       extraction at the three corners, and the planted layout fault
       caught by LVS.
   * - 50 ns of setup slack in the 1.28 V library does not prove the
       controller at 1.1 V, where cell delays grow 2.2 to 2.8 times.
     - serious
     - Design for 70 ns, synthesise against the slow library, and check the
       routed netlist as transistors at slow_cold.
     - logic_setup_slow row in CI (the flow bench, 72.2 ns at the slow
       library with the 5% derate), and the same bench's run of the routed
       netlist as transistors at slow_cold through the nine-bit carry of the
       mean, +8 into saturation and -1 at zero, which matched the RTL in
       every one of its 27 cycles (note on the controller flow). Synthesis
       maps to the flow's typical library, and every later step and slack
       uses the slow and fast libraries.
   * - CI's CPU time (about 172 CPU-minutes before faults, 290 with them) did
       not fit a 2-core machine within 120 minutes.
     - serious
     - A CPU table with a ceiling of 150 CPU-minutes, codes stepped every
       25 ns in the dnl bench, VOUT and taps started at their DC values,
       faults aimed at short rows.
     - The measured CPU table in the README. On the CI run of the first
       release the benches took 104 CPU-minutes against 100 in the plan. On
       the CI run of commit 439bf8f, with every part built, CI took 122.0
       CPU-minutes and 22.2 minutes of wall time on 8 cores.
   * - Start-up trips over-voltage at every corner, and a stale crossing
       register trips it again at tt and fast_hot.
     - minor
     - An over event also clears the crossing register.
     - The logic bench's over case and start-up run, and the model's
       recovery_us at the three corners in CI, a single discharge of 156 us
       to 271 us (doc/model.md).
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
   * - Second review, finding 9. A dummy unit drawn like a live one and
       tied to vin is four series devices with floating inner nodes, which
       neither signoff nor the kit's netgen setup drops, so the 69 dummies
       and the spare would leave 276 devices that the schematic lacks.
     - serious
     - Dummies and the spare are drawn with every diffusion region
       contacted and every terminal on vin, so each device is dropped.
     - LVS of switch_array in CI (1,020 devices matched, the 276 of the
       dummies and the spare dropped) and the layout fault
       fault_layout_lvs, which LVS catches.
   * - Second review, finding 10. With the array extracted and the second
       stage's checks and faults added, CI would pass 150 CPU-minutes.
     - serious
     - The dnl bench leaves out the ladder and comparators, and a CPU table
       with a line for the switch_array configuration. The fixed step limit
       of the dnl bench stays at 1 ns, because ngspice's error control
       alone left midscale codes up to 1.37 LSB off (note on the dnl
       testbench). Instead the sweep gives 15 ns cycles to the codes that
       turn on groups 0 to 2, the benches simulate the extraction less its
       shorted dummies and couplings under 0.1 fF, and the step bench ends
       9 us after its step (note on CI time).
     - The CPU lines that .ci/run prints, in the README's CPU table. The CI
       run of commit 142ae14 took 31.9 minutes and 190.1 CPU-minutes. The
       CI run of commit 55350ed took 24.3 minutes and 134.9 CPU-minutes,
       with the dnl bench still at 52.6 against 20, and the CI run of
       commit 439bf8f, with the model, logic and flow benches and all three
       faults added, took 22.2 minutes and 122.0 CPU-minutes.
   * - Second review, finding 11. An 8.9 ns gate edge left 1.2 mV on the
       gate at the sample instant, about 0.2 LSB at midscale.
     - minor
     - Edge allowance of 8 ns at slow_cold on the extracted lines. The
       extracted lines gave 8.98 ns on gate4 and 8.27 ns on gate5, so
       those groups got one driver copy more each (note on the gate edges
       of the extracted array). The dnl bench prints gate_residue_mv.
     - benches/array.sp on the extraction at slow_cold (slowest edge
       7.78 ns), gate_residue_mv of every dnl run.
   * - Second review, finding 12. The ripple figure was taken 2 to 5 us
       after the preload, inside the settling of the start.
     - minor
     - The 1 mA run now lasts 12 us, the load ramps in after the reset
       synchroniser lets go, and ripple is taken from 2 us to 12 us with
       the code saved. The remaining distance from the ideal 0.6 mV is
       explained in the note on ripple.
     - The load bench (ripple stretch row) and the note on ripple.
   * - Second review, finding 13. The dc figure came from a 3 us window a
       few limit cycles long.
     - minor
     - One 30 us run at each corner outside CI (`make long-dc`).
     - doc/crossings.md, section on the long dc runs.
   * - Found while planting the dc fault. A vref tap one segment high read
       only 8.6 mV in the dc bench, because the bench forced both taps to
       their nominal values and the loop was still slewing the rail in the
       window.
     - serious
     - The taps start at the ladder's own operating point and VOUT at the
       vref that the first run reads (dc and load benches).
     - fault_circuit_dc, which dc_error now catches (23.2 mV at tt), and
       the note on the dc bench start.
