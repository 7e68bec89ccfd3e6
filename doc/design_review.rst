Design review
=============

The plan was reviewed once, before any circuit existed, by reading and hand
arithmetic. The table keeps each finding with its failing case, the fix that
the design carries, and the run or test that covers it. "Shown" gives what that
run printed, from the schematic, in the sign-off run
``signoff run signoff/lioq.toml`` whose figures are in the README, unless a
different run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 16 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown
   * - R1
     - The start-up ramp lifts the pull-down gate through Cr, and a slow bleed leaves the pull-down sinking 10 uA to 1 mA, which fails the quiescent row and hides a load in every no-load case.
     - high
     - The gate is biased through 5 Mohm of rhigh (10 us with Cr) from its own diode. Every bench checks the gate within 10 mV of its bias before it prints.
     - quiescent (window 200 to 300 us); startup prints pulldown_offset_mv
     - R1_SHOWN
   * - R2
     - After 10 to 0 mA only the divider and the pull-down discharge 100 pF, so settling fails at slow above about 120 mV of overshoot.
     - high
     - Discharge device XMdis, turned on by XMdet when V1 rises about 0.5 V above VBP, with nothing drawn at rest beyond leakage.
     - load_step at every corner (settle_us, overshoot_mv)
     - R2_SHOWN
   * - R3
     - Above I_th the inner loop through Cc, V1, the second stage, V2 and MP can be unstable while the VSNS probe still shows margin.
     - high
     - Probe at V1 and a small load step in the loop bench. A 3 pF Miller capacitor from V2 to VOUT, and dynamic sink current four times the copy so the cascode gm follows MSP.
     - loop (all_loop_margin_deg, step_overshoot_pct) at every locked point
     - R3_SHOWN
   * - R4
     - The phase-margin budget set at tt loses about 11 deg at fast.
     - high
     - Budget at the worst corner.
     - loop at every corner
     - R4_SHOWN
   * - R5
     - The dynamic tail drives the unity-gain frequency into the VFB pole.
     - medium
     - Ceiling near 1 uA on the dynamic tail (XMcl) and on the copy (XMcc). The divider got speed-up capacitors that move the VFB lag above 100 MHz.
     - loop at 1 and 10 mA at fast
     - R5_SHOWN
   * - R6
     - At 1.6 V, 10 mA, slow, the full dynamic tail shrinks the input range below VREF.
     - medium
     - The tail ceiling bounds the extra VSG.
     - line; regulation at slow
     - R6_SHOWN
   * - R7
     - At 0 to 10 mA, slow, MSP must carry about 0.8 mA while V2 falls.
     - medium
     - MSP is 80u/0.4u, sized for 0.8 mA at 1.6 V, ss, -20 C with V1 at 0.35 V (hand run of the device alone).
     - load_step at slow
     - R7_SHOWN
   * - R8
     - A trim sample with a start-up for each of its 13 points takes too long for CI.
     - medium
     - Code 0 is shared between trimmed and untrimmed. Each point is a 100 us transient operating point (optran), not one seeded from the last point, because seeded Newton steps failed (see the note on operating points).
     - .ci/run prints the wall time of each sign-off run
     - R8_SHOWN
   * - R9
     - The divider's mismatch and step budgets don't follow from rhigh's data.
     - medium
     - String of 2 um width and 3,381 um2, taps graded for equal output steps with the heads included.
     - trim (untrimmed_spread beside trimmed_accuracy); tests/test_trim.py
     - R9_SHOWN
   * - R10
     - An open VSNS puts VIN on the 1.2 V domain.
     - low
     - The datasheet states that VSNS is tied at the load and why there is no internal tie.
     - datasheet
     - stated in doc/datasheet.rst
   * - R11
     - Four bits can't span +/-4 % in 0.5 % steps.
     - low
     - The range is -4.0 % to +3.5 %, given in the datasheet.
     - datasheet; trim
     - stated in doc/datasheet.rst; tests/test_trim.py checks clamping at both ends
   * - R12
     - The current table did not add up.
     - low
     - Recounted in the plan.
     - quiescent
     - R12_SHOWN
