Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was shown by a worked case.
The table gives the case, its severity, the fix taken into the plan (or the
reason for none), and the test or run that covers it. Cases marked "second
review" came from a later reading of the plan and the specification, and
cases marked "third review" from a reading of the third stage's design and
runs and of the plan for the fast way down, the programmable output and
forward body bias. Rows marked "found" came up while the design was built.

Unless a row names another run, "CI" below is the CI run of commit fd2fb0d
on 2026-12-24 (`.ci/run` on a clean clone).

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
     - MOS-gate decoupling on each ladder tap sized from the kick, now 300
       nfet_01v8_lvt gates of 5 by 5 um on vref, vref_l and vref_u and 500
       on vtop (note on the ladder and its decoupling). Benches start the
       taps at their DC values.
     - The offset bench in CI (kick_mv beside offset_mv, mean -0.06 mV and
       sigma 0.05 mV over 30 samples), dc_error and dc_error_mismatch in CI
       (0.58 mV at fast_hot, 2.27 mV at worst over 10 samples), and the kick
       bench outside CI, whose largest residue at a decision is 0.33 mV at
       the three corners and 0.39 mV at the five crossings
       (doc/crossings.md).
   * - The drawn switch array had no DRC, LVS or extraction check, because
       the only configuration is of kind models.
     - serious
     - A configuration of kind analog for switch_array with its own row,
       under a second locked limits file, before the drawing starts.
     - The switch_array configuration in CI: zero DRC errors in KLayout
       and Magic and an LVS match on the drawn array and gate driver,
       array_dnl on their extraction at the three corners (0.054 LSB at
       worst), and the planted layout fault caught by LVS.
   * - 50 ns of setup slack in the 1.28 V library does not prove the
       controller at 1.1 V, where cell delays grow 2.2 to 2.8 times.
     - serious
     - Design for 70 ns, synthesise against the slow library, and check the
       routed netlist as transistors at slow_cold.
     - logic_setup_slow in CI (71.79 ns at the slow library with the 5%
       derate), and the flow bench's run of the routed netlist as
       transistors at slow_cold through the nine-bit carry of the mean, +8
       into saturation, -1 at zero, the quartering, the halving, the sink
       and test mode behind its synchroniser, which matched the RTL in all
       34 cycles in CI (routed_mismatches = 0). Synthesis maps to the flow's
       typical library, and every later step and slack uses the slow and
       fast libraries (note on the controller flow).
   * - CI's CPU time (about 172 CPU-minutes before faults, 290 with them) did
       not fit a 2-core machine within 120 minutes.
     - serious
     - A CPU table with a ceiling of 150 CPU-minutes, codes stepped every
       25 ns in the dnl bench, VOUT and taps started at their DC values,
       faults aimed at short rows.
     - The CPU table that .ci/run prints, in the README. CI took 123.0
       CPU-minutes and 27.5 minutes of wall time on 8 cores.
   * - Start-up trips over-voltage at every corner, and a stale crossing
       register trips it again at tt and fast_hot.
     - minor
     - An over event also clears the crossing register. Since the fast way
       down, the start-up no longer reaches VREF_H (third review,
       startup_overshoot below).
     - The logic bench's over cases, startup_overshoot in CI (9.23 mV at
       worst), and the model bench's 1.5 ms start-up record in CI, which
       enters VREF +- 15 mV for good within 17.8 us at every corner
       (doc/model.md).
   * - The quiescent allotments (22.5 uA) miss the efficiency stretch row at
       2 mA (98.9 %).
     - minor
     - vin_ctrl at most 20 uA while settled at 2 mA at every corner.
     - The efficiency stretch row of the load bench in CI.
   * - The dnl bench named a test mode that ldo_analog does not have.
     - minor
     - The dnl bench runs ldo_analog with the controller in test mode.
     - The dnl bench.
   * - Ripple had no budget line.
     - minor
     - A 1.5 mV line in the plan.
     - The ripple stretch row of the load bench in CI.
   * - Second review, case 1. At slow_cold after a fall from 2 mA to 20 uA
       the crossing register keeps about 166, the code sits at 0 while VOUT
       discharges for about 145 us, and the next mean (83) puts 1 mA into
       20 uA, so VOUT stays more than 15 mV high for about 125 us.
     - serious
     - The crossing register is also cleared once the code has been held at
       0 for 32 consecutive cycles.
     - falling_load_rise, the project's own row, which runs the controller
       RTL in a behavioural plant through this ramp (0.095 mV in CI, 43.1 mV
       without the clear), the falling-load run of the logic bench around
       the model, and the controller testbench's 32-cycle clear.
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
       shorted dummies and couplings under 0.1 fF (note on CI time), and
       the regulator's mismatch samples sweep only the carry codes (third
       review, CPU below).
     - The CPU lines that .ci/run prints, in the README's CPU table. The CI
       run of commit 142ae14 took 31.9 minutes and 190.1 CPU-minutes and
       the one of commit 1264ea1 22.9 minutes and 129.0 CPU-minutes. CI
       took 27.5 minutes and 123.0 CPU-minutes.
   * - Second review, finding 11. An 8.9 ns gate edge left 1.2 mV on the
       gate at the sample instant, about 0.2 LSB at midscale.
     - minor
     - Edge allowance of 8 ns at slow_cold on the extracted lines. The
       extracted lines gave 8.98 ns on gate4 and 8.27 ns on gate5, so
       those groups got one driver copy more each (note on the gate edges
       of the extracted array). The dnl bench prints gate_residue_mv.
     - benches/array.sp on the extraction at the crossings (slowest edge
       7.56 ns at slow_passives_low, doc/crossings.md), gate_residue_mv of
       every dnl run.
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
     - fault_circuit_dc in CI, which dc_error catches, and the note on the
       dc bench start.
   * - Third review, finding 14. Settled at 2 mA and released to 20 uA in
       100 ns, VOUT peaked 39.9 to 46.1 mV above its 2 mA value and was
       still 36 to 40 mV high 32 us later, because between crossings the
       code falls by one per cycle and the next threshold up was VREF_H.
     - serious
     - The fast way down: VREF_U one segment above VREF, the upper
       comparator, the halving and the discharge sink held until the main
       comparator reports VOUT below VREF.
     - release_overshoot (11.93 mV at worst, slow_cold), release_settling
       (1.67 us at worst) and startup_overshoot (9.23 mV at worst) in CI.
   * - Third review, finding 15. vtop, which is VREF_H, had no decoupling,
       and at a few kOhm of source impedance the over threshold's margin
       would be gone.
     - serious at integration
     - vtop decoupled inside the IP (500 gates), and the datasheet gives 1
       kOhm as vtop's largest source impedance (the over threshold moved
       less than 0.5 mV up to about 1.2 kOhm in the kick bench with the
       earlier StrongARM comparator).
     - The records outside CI with vtop behind 1 kOhm (`make records-runs`,
       2026-12-24): dc_error 1.25, 1.09 and 1.53 mV at tt, slow_cold and
       fast_hot, and a release overshoot of 11.15 mV at tt.
   * - Third review, finding 16. test_en and test_code entered the code
       register unsynchronised, while the datasheet claimed a two-stage
       synchroniser.
     - moderate
     - Two flops on test_en and test_code registered, and the datasheet
       corrected.
     - The logic bench's test exits at every phase of the clock (test_code
       changing in every bit at the same instant), logic_bench = 0 in CI,
       and its slip "test_en used unsynchronised", which the bench catches
       with 1,666 failures (note on the logic bench).
   * - Third review, finding 17. The vin_ctrl decoupling and damping were
       long-channel MOS gates that the quasi-static models treat as ideal,
       and no loop bench drew the controller's current.
     - moderate
     - Decoupling and damping from fingers of L 2 um, with the same gate
       area, and the damping resistor checked again (note on the vin_ctrl
       decoupling).
     - benches/vin_ctrl.sp outside CI at the three corners (note on the
       vin_ctrl decoupling), and the records' dc runs with ldo_top, the
       routed controller as transistors: 0.24 mV at slow_cold and 0.62 mV
       at fast_hot (`make records-runs`, 2026-12-24).
   * - Third review, finding 18. Over was never driven together with under,
       a crossing or below, and the planted logic fault was a width slip
       that lint refuses.
     - serious for verification
     - Forced one-edge cases of over with under, at a crossing in each
       direction and with below, over and under drawn independently in the
       random stretch, and fault_logic replaced by a carry lost in an 8-bit
       context that lints clean and is built through `make synth` and the
       cosimulation.
     - The logic bench (34 cases, each of which must be reached), and
       fault_logic in CI, caught by logic_bench with 300 failures. The
       zero counter slip is still missed and stays listed in the note on
       the logic bench.
   * - Third review, finding 19. The model's parameter reader kept the
       typical values for anything missing.
     - serious
     - Every scalar, 256 distinct code indices and every curve point
       required, each given once.
     - tests/test_plant_reader.py in `make test`, and the note on the plant
       parameter reader.
   * - Third review, finding 20. The flow's comparator input delays were
       not the extremes (8.1 ns at slow_cold against 7.93 ns constrained,
       1.33 ns at fast_cold against a 1.47 ns minimum).
     - moderate
     - Each comparator output constrained with its own longest delay over
       the corners and crossings (9.59, 9.62, 9.62 and 9.59 ns for below,
       under, over and upper) and 1.33 ns as the shortest, read by the
       routed check from the same lines.
     - The flow bench in CI (0 violations, setup slack 71.79 ns and hold
       slack 1.983 ns at the slow library, 0.208 ns hold at the fast one),
       and comparator_delay at the corners and crossings (9.61 ns at
       slow_cold and slow_passives_low, fastest 1.73 ns at fast_cold).
   * - Third review, finding 21. The reset test ran the synthesised netlist,
       not the routed one that the flow delivers.
     - moderate
     - The reset test also runs 6_final.v inside the flow bench.
     - routed_reset, a row of the project's own, in CI (0 unknown outputs).
   * - Third review, finding 22. Stale figures and runs in this table and
       the notes, a start-up plot from the first-cut tree, a synchroniser
       that did not exist, the word "release" where `signoff run --release`
       was never run, and skipped checks not written down.
     - minor
     - Each corrected in place with its run. The plots of the start-up,
       the step and the release come from the CI run named beside them,
       and the README and datasheet list the checks that were not made:
       the antenna and density rules of the drawn cells, the drawn cells'
       DNL at nominal only, and no LVS of the routed controller.
     - The README, the datasheet and this table.
   * - Third review, finding 23. No VREF_U survives comparator offset
       without a held discharge: at VREF + 7.5 mV the upper-minus-main
       offset adds straight to the release peak.
     - serious
     - The sink and the code held until main reports VOUT below VREF,
       VREF_U at VREF + 7.5 mV, and a double-tail comparator with an
       nfet_01v8 48/1 pair (0.85 mV of offset sigma, note on comparator
       matching).
     - comparator_offset in CI (0.846 mV sigma over 30 samples),
       release_overshoot and release_settling in CI, and the records'
       ten-sample step run at tt (`make records-runs`, 2026-12-24): release
       overshoot 8.0 to 14.17 mV, release settling 0.89 to 1.68 us and the
       2 mA ripple 0.53 to 2.62 mV.
   * - Third review, finding 24. startup_overshoot fails at fast_hot
       whatever VREF_U is, because 255, 127, 63, 31 peaks 32 mV high.
     - serious
     - The code quartered once at the first exit from under after reset.
     - startup_overshoot in CI (8.22, 8.08 and 9.23 mV at tt, slow_cold and
       fast_hot) and the logic bench's quartering cases.
   * - Third review, finding 25. A partial release halves three times,
       because the decision sampled at the edge that applies a halving
       still sees VOUT above VREF_U.
     - serious
     - upper ignored for the two edges after a halving.
     - The logic bench's cases for the first and second ignored edges, and
       the records' partial release from 2 mA to 1 mA at slow_cold on
       transistors (`make records-runs`, 2026-12-24): dip 2.57 mV, peak
       8.81 mV.
   * - Third review, finding 26. The CPU table of the new stages could not
       close.
     - serious
     - The release chained in the step bench, the held sink ending the
       slow drift, the dnl mismatch samples on the sixteen carry codes
       (the switch_array configuration keeps all 256 at three corners),
       and the quiescent bench and the dc window cut (note on CI time).
     - The CPU table in CI (123.0 CPU-minutes), and the recorded
       comparison of the two sweeps on the same 20 samples: within 0.011
       LSB, worst 0.187 against 0.190 LSB (note on the DNL at the carry
       codes).
   * - Found while planting the dc fault on the 126-segment ladder. vref
       three segments high alone read 2.8 to 6.3 mV, because upper then
       sits below vref and holds VOUT near vref_u.
     - moderate
     - The fault moves vref_u, vref and vref_l up together, as a slip in
       the bus labels would (note on the dc fault held by upper).
     - fault_circuit_dc in CI, caught by dc_error (22.16 to 22.33 mV).
   * - Found while building the step bench's release. A final value taken
       over the last 2 us of the run accepted a rail drifting down at
       0.2 mV/us 45 mV high.
     - serious for verification
     - The release settles to VOUT settled at 20 uA before the step, and a
       run that ends outside the band or still drifting gives 1000 us
       (note on the final value of the load release).
     - release_settling in CI.
   * - Found in the crossings. At fast_cold and fast_passives_high the rail
       stays about 6.5 to 7 mV above VREF after the release, below VREF_U,
       and coasts down through the 20 uA load, so the 18 us step run ends
       outside the band.
     - minor
     - None. A 40 us run at fast_cold settles in 13.8 us, within the 30 us
       of the row, and no sign-off corner shows it. With the code at 0,
       only the load moves a rail that sits between VREF and VREF_U.
     - doc/crossings.md (runs of 2026-12-24).
   * - Found with the double-tail comparator. A fast latch decided within
       one simulator step, and its trip point moved by up to 3 mV with the
       largest step allowed.
     - serious for verification
     - Latch devices lengthened to 1.5/0.8 and 0.5/1, which hold the trip
       point within 0.2 mV at 0.5 ns and 10 ns steps (note on the
       comparator and the simulator's time step).
     - The offset bench's mean in CI (+0.01 mV), and the kick bench at two
       step sizes.
