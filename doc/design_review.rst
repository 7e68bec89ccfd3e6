Design review
=============

The plan was reviewed once, before any circuit existed, by reading and hand
arithmetic (R1 to R12, and a second reading of the plan, C1 and C2). The first
circuit that regulated at every corner was reviewed again, with simulation of
its netlists (R13 to R16), and the regulator with its core drawn and extracted
was reviewed a third time, together with the plan for the error model and the
restart fix (R17 to R26). The table keeps each finding with its failing case,
the fix that the design carries, and the run or test that covers it. For R13
to R26, C1 and C2, "Shown" gives what the sign-off run ``signoff run
signoff/lioq.toml`` printed in the ``.ci/run`` on a clean clone whose table is
in the README, from the extracted error_amp and second_stage and the schematic
of the other blocks, unless a different run is named. For R1 to R12 it gives
what the run that closed each finding printed, on the schematic of every block
before the core was drawn; the current figures of those rows are in the
README. The plans for the power-down (R27 to R31) and for the whole macro (R32
to R36) were reviewed before any of their circuits existed, and their findings
stand in their own sections below.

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
     - quiescent 2.80 uA at tt; the pull-down gate ended start-up within 0.11 mV of its bias at every corner, and every bench checked it within 10 mV before printing
   * - R2
     - After 10 to 0 mA only the divider and the pull-down discharge 100 pF, so settling fails at slow above about 120 mV of overshoot.
     - high
     - Discharge device XMdis, turned on by a current comparator once MSP carries under about 0.7 uA, which draws 33 nA of reference and an 18 nA copy at rest.
     - load_step at every corner (settle_us, overshoot_mv)
     - settling 4.9 us and overshoot 139 mV at slow, the worst corner. The first discharge device, gated by V1 against VBP, never turned on at slow (doc/notes/load-step-slow.md)
   * - R3
     - Above I_th the inner loop through Cc, V1, the second stage, V2 and MP can be unstable while the VSNS probe still shows margin.
     - high
     - Probe at V1 and a small load step in the loop bench. A 4 pF Miller capacitor from V2 to VOUT, and dynamic sink current six times the copy so the cascode gm follows MSP.
     - loop (all_loop_margin_deg, step_ring_pct) at every locked point
     - the fault is real: the first cut rang while the VSNS probe showed 80 deg, and before the direct Miller capacitor the V1 probe gave 17.6 to 28.0 deg at 0 pF and 0.1 mA. With it, the V1 probe gives at least 59.9 deg over the 47 points of the last whole run (see R15)
   * - R4
     - The phase-margin budget set at tt loses about 11 deg at fast.
     - high
     - Budget at the worst corner.
     - loop at every corner
     - worst phase margin 59.3 deg at fast, 100 pF, no load, 3.3 V, the corner the review predicted
   * - R5
     - The dynamic tail drives the unity-gain frequency into the VFB pole.
     - medium
     - Ceiling near 1.2 uA on the copy (XMcc) and near 5 uA on the dynamic tail (XMcl). The divider got speed-up capacitors that move the 45 deg lag of VFB above 100 MHz at every code (the divider's own bench at tt).
     - loop at 1 and 10 mA at fast
     - phase margin at fast, 1 and 10 mA, at least 77.4 deg, with the unity-gain frequency at most 1.48 MHz. The divider's own 0.4 pF had to be cancelled by speed-up capacitors, which the review did not foresee
   * - R6
     - At 1.6 V, 10 mA, slow, the full dynamic tail shrinks the input range below VREF.
     - medium
     - The tail ceiling bounds the extra VSG.
     - line; regulation at slow
     - dropout row 0.024 % at slow; regulation at slow 0.026 %. The NMOS cascodes had to be widened to 32u so that about 14 uA of dynamic current leaves the sinks in saturation at 1.6 V and 85 C (doc/notes/trim-spread.md)
   * - R7
     - At 0 to 10 mA, slow, MSP must carry about 0.8 mA while V2 falls.
     - medium
     - MSP is 80u/0.4u, sized for 0.8 mA at 1.6 V, ss, -20 C with V1 at 0.35 V (hand run of the device alone).
     - load_step at slow
     - undershoot 200 mV at slow against 250 mV; not measured: the MSP current during the edge
   * - R8
     - A trim sample with a start-up for each of its 13 points takes too long for CI.
     - medium
     - Code 0 is shared between trimmed and untrimmed. Each temperature of a sample is one transient from rest with VIN and the trim pins stepped inside it, so every later point starts from the last live one, and each point is read over two windows that must agree (see the notes on operating points and on CPU time).
     - .ci/run prints the wall time of each sign-off run, and the trim bench checks that every point has settled and that its repeated point agrees
     - the whole sign-off took 685 s on 8 cores with a transient operating point for every point. With the stepped transients, ``signoff sim`` of the trim bench at tt with 20 samples gave the same code in every sample in 30 % of the CPU time (doc/notes/cpu-time.md). In the clean-clone run named in the README it met the trimmed-accuracy row at every corner (at most 0.355 %, slow sample 7)
   * - R9
     - The divider's mismatch and step budgets don't follow from rhigh's data.
     - medium
     - String of 2 um width and 3,381 um2, taps graded for equal output steps with the heads included.
     - trim (untrimmed_spread beside trimmed_accuracy); tests/test_trim.py
     - untrimmed 0.03 to 2.19 %, trimmed at most 0.43 % over 60 samples; the trim tests pass (pytest). The error amplifier's offset, not the divider, set the spread (doc/notes/ea-offset.md)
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
     - 2.80 uA in all at tt. The block-by-block split was not measured
   * - R13
     - The bias reference has only capacitive start-up. It dies when VIN falls from 3.3 to 1.6 V in 10 us, it can stay dead after a slow rise, and a slow ramp lifts VOUT to 1.31 V at fast before the loop takes hold.
     - high
     - The start-up capacitors act through diodes, so a falling VIN leaves the lines alone. A dead-state detector compares a bias-independent 10 nA (at tt) from a long PMOS stack with a copy of the loop current and injects into the lines only while the loop is dead; a first cut with hysteresis made transient operating points fail and was dropped. V1 and V2 are held at VIN while the bias is dead and until a replica of the amplifier input shows enough headroom.
     - supply_fall (no load and 10 mA), dead_start and slow_ramp (1 ms and 100 ms) at every corner, each with a peak row of 1.32 V and a recovery row of 50 us
     - every restart row met at every corner: supply fall peak at most 1.271 V (fast) and recovery at most 11.0 us (slow); dead start peak at most 1.252 V (fast) and settling at most 30.8 us (slow); slow ramps of 1 ms and 100 ms peak at most 1.230 V (fast tramp=1m), settled by the time VIN reached 1.6 V (0.0 us); 10 us start-up peak at most 1.270 V (fast). The first detector, with hysteresis, voided loop, noise and trim points (doc/notes/detector-latch-optran.md). The 100 ms ramp at fast runs with backward Euler, since the second-order steps failed where the hold lets go (doc/notes/timestep.md)
   * - R14
     - The 100u/4u pull-up on V2 hangs its gate on the shared VBP line, so a load step moves VBP by up to 47 mV and the reference by 7 to 8 %.
     - medium
     - The V2 pull-up has its own line (VBPS) from a unit branch with 0.6 pF. The error amplifier gets its own copy of the NMOS diode for VBN and its cascode line behind 2.5 Mohm and 0.6 pF, so the reference loop keeps its own lines.
     - load_step prints the excursions of VBP, VBN and the reference; the project's row bounds the reference at 2 %
     - reference excursion during the load step at most 0.94 % (slow); the VBP and VBN excursions are printed beside it (doc/notes/bias-line-kicks.md)
   * - R15
     - At 0 pF and 0.1 mA the loop rang near 90 MHz with a damping near 0.16, while the small-step figure read 2 %, because its 10 ns edge and 20 ns gear steps could not see the mode and its rebound rode on the slow recovery.
     - medium
     - The loop bench now steps the load by 5 % with a 0.5 ns edge, in trapezoidal steps of a fortieth of the faster unity-gain period, and takes the ratio of successive swings (step_ring_pct). A 0.24 pF direct Miller capacitor from V1 to VOUT beside Cc, now 1.54 pF, damps the cascode loop without more current in the folding sinks.
     - loop at every locked point and corner; the design without the Miller capacitor as the known bad case
     - the known bad case (no Cm1, Cc 1.1 pF) reads 62.8 % against 25 % at slow, 0.1 mA, 0 pF, where the old figure read 2.4 %. With Cm1 at 0.24 pF the ring is at most 24.12 % (slow cload=0 iload=0 vdd=3.3) and the all-loop margin at least 60.9 deg (tt cload=0 iload=0 vdd=3.3) over all 48 points; the undershoot beside it is 235.6 mV at slow (doc/notes/loop-damping.md, five attempts)
   * - R16
     - The 1:80 copies of MSP (1u/0.4u, about 20 % sigma in current) set the dynamic bias, the wake-up threshold and the discharge comparator, so mismatch moves the no-load current.
     - medium
     - A project row on the no-load current over 20 fixed-seed samples at tt, a stretch row at slow and fast, and the discharge gate below 0.1 V in every bench's regulation check.
     - quiescent with samples = 20; every bench's regulation check
     - no-load current at most 3.29 uA over 20 samples at tt (tt sample 9); 1.86 uA at slow and 5.55 uA at fast (stretch); the discharge gate is in every regulation check
   * - C1
     - The only start-up drive is C dV/dt. A 100 ms rise injects 33 pA into 1 pF, which leakage at 85 C can absorb, so VIN can sit at 3.3 V with the bias and VOUT dead. Every locked row starts from a 10 us ramp.
     - high
     - The dead-state detector of R13, which works at DC.
     - dead_start (VIN steady from the start, no capacitive kick) and slow_ramp at every corner
     - dead start with VIN steady: settled within 30.8 us at every corner, peak at most 1.252 V; the 1 ms and 100 ms ramps at every corner peak at most 1.230 V and are settled by the time VIN reaches 1.6 V
   * - C2
     - The plan gave common-centroid only to the input pair. An ABAB order of the other mirror pairs leaves their centroids a finger pitch apart, so a process gradient becomes mirror error and offset, and no check would see it.
     - medium
     - Every matched group of error_amp and second_stage is common-centroid with dummies, and each layout script stops with an error when the centroids of a group do not coincide.
     - ``make layout`` (the scripts' centroid checks); DRC and LVS of each drawn cell
     - every group's centroids coincide in ``make layout`` of the CI run (printed by each script); both cells pass DRC and LVS in their own sign-off. A unit moved by 0.2 um in a scratch copy of the second stage's script, and two units swapped in a copy of the amplifier's, each stopped the script with an error
   * - R17
     - A 1 us fall of VIN from 3.3 to 2.0 V leaves the reference dead (0.1 to 0.5 mV across the degeneration resistor) while the detector reads alive, because VBPC lags VIN, the cascodes starve every branch, and the detector's copy of the diode current reached det without passing a cascode. VOUT then sat at 1.335 V at no load at tt.
     - high
     - The detector's copy passes XMSP1C, an eighth of the unit cascode, so it starves with the loop. VBPC (0.3 pF) and VBP (0.15 pF) have capacitors to VIN, so they follow a fast fall, and the V2 pull-up's line has its capacitor split between VIN and VSS (doc/notes/bias-cascode-dead-state.md).
     - fast_fall at every corner: 1 us falls to 2.0 and 1.6 V, no load and 10 mA, 200 us after the fall; rows on the reference, VOUT at the end, the peak, the lowest VOUT and the time outside 2 %
     - the reference is back within 0.31 % of its value 200 us after every fall at every corner (worst slow, no load, 1.6 V, where it dipped to 37 % during the fall and recovered by itself), VOUT ends within 0.10 % of 1.2 V, and the peak is at most 1.270 V (fast, during start-up). Before the fix the same bench left 0.5 mV across the resistor and VOUT at 1.350 V at tt. A scratch copy without XCPB and XCPC let the reference die again, and the detector read it dead and restarted it about 90 us after the fall (doc/notes/bias-cascode-dead-state.md)
   * - R18
     - No line transient was benched. With the reference dead, a rise from 2.0 to 3.3 V in 1 us at 10 mA peaked at 1.85 V at tt and 2.11 V at slow.
     - medium
     - The line_step bench, and its peak bounded at 1.32 V. The split capacitor of the V2 pull-up's line lets V2 follow a rising VIN: with all of it to VIN the rise peaked at 1.354 V at slow and 10 mA.
     - line_step at every corner, no load and 10 mA; the curve in the datasheet
     - peak at most 1.317 V (slow, no load, on the rise) against 1.32 V, lowest 0.997 V (slow, no load, on the fall), back within 2 % after at most 6.0 us. With all of the VBPS capacitor to VIN the rise had read 1.354 V at slow and 10 mA (``signoff sim`` of line_step). The curve is in the datasheet
   * - R19
     - The hold's release stalls gear integration of a slow ramp ('Timestep too small', trouble with node vref), so an integrator's own bench can stall the same way.
     - low
     - One attempt at the cause, recorded in doc/notes/timestep.md: slowing the hold's edge, and capacitance on ok, did not let gear through, and the failing step spans the release before hold moves. The slow-ramp bench keeps backward Euler above 10 ms, now with a 10 us bound, and the datasheet tells integrators to do the same.
     - slow_ramp at every corner (1 ms in gear, 100 ms by backward Euler); datasheet, simulation note
     - both slow-ramp rows met at every corner (peak at most 1.230 V, fast, 1 ms), the 100 ms ramps by backward Euler. Gear still stops at the release of the 100 ms ramp at fast, and of the 1 ms ramp with a 2 us bound (scratch copies of the bench's deck, doc/notes/timestep.md), so the cause is not found
   * - R20
     - The sign-off took 19,632 s of user CPU, over the 10,000 CPU-s that two cores can give CI in two hours; the trim bench ran 13 or 14 fresh operating-point transients per sample and the loop bench six per point.
     - medium
     - The trim bench steps VIN and the trim pins inside one transient per temperature (four per sample), the loop and noise benches read the operating point their analyses keep, and the 100 ms ramp runs in 10 us steps. The planted divider fault reruns only the divider's runs. ``.ci/run`` prints the CPU time (doc/notes/cpu-time.md).
     - ``.ci/run``, with a target of at most 10,000 CPU-s
     - 10,033 CPU-s (9,963 s user, 70 s system) in 1,333 s of wall time on 8 cores, against 12,006 CPU-s in the first clean-clone run with the new benches. That is 33 s over the target, so the item stands in signoff/pending. The trim bench took 30 % of its earlier CPU time at tt, and the loop bench's five transients from rest per point are now over a third of the total (doc/notes/cpu-time.md)
   * - R21
     - The datasheet gave the stability bench's break point as the reason for no internal tie on VSNS, which is nothing an integrator can act on.
     - low
     - The sense-pin note states the hazard (VIN on the 1.2 V domain), the rule (VSNS tied to VOUT at the load) and what the integrator must check.
     - datasheet
     - stated in doc/datasheet.rst, application notes
   * - R22
     - If the model and the transistors each trim themselves, an error in the model's intercept is trimmed away: a divider ratio 1 % wrong still agrees within 0.2 mV.
     - high
     - The model is evaluated at the code that the production trim picked from the transistors' readings, and prints its own pick beside it.
     - model bench; tests/test_model.py (a ratio 1 % high)
     - the transistors' code and the model's own pick are both 0 at every corner, and the model meets the transistors within 5.6 uV. tests/test_model.py shows a ratio 1 % high reading 11.9 mV at the transistors' code (pytest, 127 tests pass)
   * - R23
     - The six trimmed points alone agree within 1.5 mV even for a model with no offset, drift or supply term.
     - high
     - The agreement also takes the two trim readings and codes -8 and +7 at the temperature and supply extremes, and the datasheet compares the model's spreads with the trim bench's samples.
     - model bench; datasheet
     - the agreement takes 15 points at each corner, within 5.6 uV at worst (fast). The model's untrimmed spread over 1,000 draws, 2.91 to 2.95 %, against 0.056 to 2.83 % over the trim bench's 60 samples, is compared in the datasheet
   * - R24
     - At 1 mA the loop is three-stage, and the offset with MSP alone differs from the real one by 2.4 mV of VOUT at slow.
     - medium
     - The amplifier's block run carries 1 mA through the second stage and the power stage, with its loop closed through an ideal divider.
     - model bench at slow
     - at slow, 1.6 V and -20 C the amplifier's loop sits at V1 = 0.669 V, the three-stage state that the finding describes (the model bench's amplifier run at slow), and the model meets the transistors at slow within 4.6 uV
   * - R25
     - A bound of a fifth of a step on the trim step misses realistic slips of 0.4 to 0.9 mV.
     - medium
     - Each step is bounded at 0.3 mV from the divider's own runs, after the figure was read at every corner, and a slip is planted (XRSP3 drawn at 3.03 um for 3.33 um). The figure has its own short bench, so the fault reruns only the divider.
     - model_steps at every corner; the planted fault
     - largest step deviation 0.007 mV at tt, 0.044 mV at slow and 0.071 mV at fast against 0.3 mV; the planted slip read 0.521 mV at tt in ``signoff sim`` of a patched copy and was caught by the fault check at every corner
   * - R26
     - Once a fixed detector reads dead, the hold turns V1 and V2 to VIN, and at 10 mA VOUT falls for the whole restart on a fall that stays inside the input range.
     - medium
     - The hold acts on a dead bias only while VOUT is below about 0.6 V (XMG1 to XMG3), so a restart with the rail up leaves the pass devices to the loop, and the lowest VOUT and the time outside 2 % after a fall are bounded.
     - fast_fall (lowest output, time outside 2 %); dead_start for the restart with the rail down
     - after a fall with the rail up the pass devices stay on, and at 10 mA VOUT stays above 1.088 V (slow, 1.6 V) and within 2 % but for at most 2.1 us. The dead start still holds both pass devices until the bias is alive (peak at most 1.252 V, fast). In the scratch copy with the reference left dead, the restart itself pushed VOUT down to 0.39 V for about 2 us at 10 mA, a limit noted in doc/notes/bias-cascode-dead-state.md. At no load the fall still dips VOUT to 0.955 V at slow, an open item (doc/notes/fast-fall-dip.md)

Review of the plan for the power-down
-------------------------------------

The plan for the EN pin and its off state was reviewed before any of it was
designed, by reading the specification, the plan's Power-down section and the
landed cells and their results, with hand arithmetic on the netlists. Nothing
was simulated, so every figure in the failing cases is an estimate. The
covering benches wake, shutdown and enable came with the enable cell. "Shown"
gives what single ``signoff sim`` runs of them printed on the schematic with
the extracted core; the README's table gives the clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 16 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown
   * - R27
     - In the off state the stack is cut and VBP and VBPC are clamped to VIN, so nothing drives det and it keeps its live level 5 to 35 mV below VIN. After 2 us off at 10 mA and slow, det still reads alive when EN rises. The injection stays off, the steady VIN gives the start-up capacitors no kick, and the hold keeps MSP and MP off while VOUT falls to 0. det reads dead only after 76 us or more, the dead start's 31 us comes on top, and the 50 us wake-up fails. An EN glitch does the same.
     - high
     - An NMOS across XCDT, driven by the off line, holds det at VSS while EN is low, so every wake starts from the dead-start state.
     - wake at every corner, after 2 us and after 1 ms off, at 0 and 10 mA and 0 and 100 pF, printing det at EN rising
     - det read 0 V (under 0.1 uV) when EN rose after 1 ms off at every corner and load, and the wake then took at most 46.2 us to 2 % (slow, no load, 0 pF; 33.6 us at tt, 17.4 us at fast), peak at most 1.231 V (``signoff sim signoff/lioq.toml wake`` at each corner). A 2 us low pulse on EN ends before the enable cell turns the regulator off, which takes several microseconds of its nanoampere pull-ups, so det stayed alive (1.59 V at slow) and VOUT stayed within 2 %. A pulse just long enough to turn the regulator off was not run.
   * - R28
     - XMI2 runs from VBPC to VSS, outside the switch in the injection's supply. With det low in the off state, detn sits at VIN and XMI2 sinks a few uA from the VBPC clamp, about a hundred times the 20 nA budget at tt. If another source holds VOUT above 0.6 V with EN low, XMG1 also fights XMG3 (0.4 to 4 uA), and the 10 kohm pull-down takes 120 uA from that source.
     - high
     - The off line switches off XMI2 and XMG1. The datasheet states the pull-down's load on a source that holds VOUT up.
     - shutdown at tt, the input current with EN low with VOUT free and with VOUT held at 1.2 V through 1 kohm; datasheet
     - At tt the input current with EN low read 11.99 nA with VOUT free and 11.84 nA with VOUT held at 1.2 V through 1 kohm, against 20 nA (``signoff sim signoff/lioq.toml shutdown --corner tt``). The planted fault that gates XMI2's switch by OFF is a ``[[fault]]`` on this row. The datasheet gives the pull-down's 80 to 165 uA from a source at 1.2 V.
   * - R29
     - A series switch in the 3 mm stack leaves its 900 um2 channel charged to about VIN - \|Vtp\| at the foot, several pC. On EN high it drains through XMSD at up to ten times its 10 nA, and half of it lands on det against at most 12.5 nA from XMSP1, so det reads dead and XMRD holds VOUT down for about 100 us. With the switch at the head the stack's current comes back only over about 1 ms, and the dead state of R17 can't be seen meanwhile.
     - medium
     - The stack keeps running in the off state. Its 10 nA at tt fits the 20 nA budget together with the leakage of MP and MSP at 27 C.
     - shutdown at tt with the stack running; wake after 1 ms off
     - The stack runs in the off state, and its current is most of the 11.99 nA at tt (same run). At slow the current read 2.24 nA and at fast 27.6 nA, where MP's leakage takes over (``--corner slow`` and ``--corner fast``).
   * - R30
     - The pins allow a 1.2 V driver on EN, but the plan's on level was 1.2 V. A 1.2 V domain fed by another regulator can sit at 1.182 V, the edge of the 1.5 % trimmed accuracy, and a rising threshold of 1.19 V at slow never turns on from it.
     - low
     - EN turns on at 0.9 V and above.
     - wake at slow and 1.6 V with EN driven to 0.9 V; enable (the EN levels of the cell alone)
     - The enable cell's rising threshold reads at most 0.857 V (slow, 3.3 V) and its falling threshold at least 0.436 V (fast, 1.6 V), with at least 63.6 mV of hysteresis (``signoff sim signoff/lioq.toml enable`` at each corner, ``--at vdd=1.6,3.3``). The wake bench drives EN to 0.9 V through 10 kohm.
   * - R31
     - The 50 nA budget of the enable circuit can't be seen in the quiescent row. The worst tt sample leaves 0.71 uA under 4 uA and fast has no limit, so a pull-up ten times over its budget passes every row.
     - low
     - A bench of the enable cell alone, with a project row at 50 nA on its current. Shutdown and wake run as one transient per corner each, since the sign-off already takes 10,033 CPU-s.
     - enable at fast (the cell's current); ``.ci/run`` prints the CPU time
     - The cell's current with EN high reads at most 27.45 nA, at slow and 3.3 V, where the pull-up is strongest (same enable runs). The CPU time of the whole run is in the README.

Review of the plan for the whole macro
--------------------------------------

The plan for drawing power_stage, feedback_divider, overshoot, bias_gen and
enable and for assembling the macro was reviewed by reading, with the kit's
extraction coefficients and via resistances. Nothing was simulated or drawn.
These findings belong to that work. The last column gives what has been built
and run for each so far.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 16 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown
   * - R32
     - bias_gen holds V1 and V2 through XMH1 and XMH2, and the floorplan puts bias_gen in a corner beyond error_amp and second_stage. A Metal3 branch of 200 to 300 um adds 15 to 60 fF to the 0.4 pF on V1. At slow the undershoot grows about 0.27 mV for each fF on V1, so the branch costs 4 to 16 mV against 14.4 mV of margin, and on a rising line step it takes 20 to 80 nA of the 100 nA that slews V1.
     - high
     - XMH1 and XMH2 move into power_stage, and only the hold line crosses the macro.
     - the macro script prints the capacitance of each net between blocks; load_step at slow on the macro
     - XMH1 and XMH2 are in power_stage, and bias_gen drives only the hold line. The macro script (``make layout`` on the drawn macro, Magic's extraction of the top, capacitance only) prints 5.8 fF of wiring on HOLD and 15.7 fF on V1, of which 5.8 fF is to VOUT where V1 crosses under second_stage's plate. ``signoff sim signoff/lioq_ldo.toml load_step --corner slow`` on the fully extracted macro read an undershoot of 247.0 mV against 250 mV, overshoot 148.4 mV and settling 6.12 us; the regulator's row with the leaves extracted and the drawn top's include read 244.1 mV (``signoff sim signoff/lioq.toml load_step --corner slow``).
   * - R33
     - Only load_step and the no-load current were planned on the macro. The rows with the thinnest margins (the ring, the line-step peak, the phase margins and the fast fall) stay in ``signoff/lioq.toml``, where a schematic top with no wiring joins the leaves, and a drawn leaf loses its estimated wire loads. Those rows would pass on less capacitance than the product has and be labelled extracted. The loop bench can't run on the flat macro, and a macro bench whose fixture still includes the schematic top hands ngspice two definitions of lioq_ldo.
     - high
     - The macro script writes the capacitance of each net between blocks, from the drawn top, into a generated include that the benches of ``signoff/lioq.toml`` load. A leaf drops its wire loads only with its share of that include. The macro's benches take lioq_ldo from the extracted netlist alone.
     - a planted slip in the macro script, such as the V1 strap over a VSS plate, that moves the ring and the undershoot in both configurations, or a slip that LVS catches where no row is sensitive enough
     - Built. ``layout/top_wiring.py`` writes the capacitance of every net between blocks from the macro's extraction into ``cells/top_wiring.spice``, which the schematic top and the loop bench include, and ``tests/test_top_wiring.py`` checks that the committed file is the generated one. The macro's benches (``benches/macro/``) take lioq_ldo from the extracted netlist through a fixture that includes no schematic top. The planted slip ``tests/faults/macro_vfb_via_on_vref.patch`` puts VFB's via on the VREF pin line. ``layout/top_wiring.py`` stops the layout build because VFB and VREF are one net, before LVS runs, so the fault is listed in ``signoff/lioq_ldo.toml`` as ``make layout`` and that message; ``signoff run signoff/lioq_ldo.toml --only faults`` passed with it (124 s).
   * - R34
     - Shielding every bias line with VSS works against the PMOS lines, which must follow VIN through XCPB, XCPC and XCSS on a fast edge. A 300 um VBP run between VSS shields adds 135 fF beside its 30 fF estimate, and a 200 um VBPS run cuts the share of that line tied to VIN from 74 % to 64 %. On the 1 us fall from 3.3 to 1.6 V, charge sharing then leaves VBP 0.65 V behind VIN instead of 0.2 V, and the reference stops until the detector restarts it.
     - medium
     - The PMOS lines run between VIN shields and the NMOS lines between VSS shields. The macro script prints each line's capacitance to the opposite rail.
     - fast_fall and line_step at slow with the top's wiring
     - Built. The PMOS lines run between VIN shields and the NMOS lines and VREF between VSS shields. The macro script prints VBP, VBPC and VBPS at 1.38, 0.88 and 0.97 fF to VSS against 48.9, 21.5 and 3.4 fF to VIN, and VBN and VBNC at 0.17 and 0.24 fF to VIN. fast_fall and line_step at slow run in ``signoff run signoff/lioq.toml`` with the drawn top's include; the line transient's peak at slow and no load reads 1.3248 V against 1.32 V in the clean-clone run of commit d434228, with the edges after the pull-down gate has settled, and stands in ``signoff/pending``; the rise comes through MP's drain junction to its well during the rising edge, not through the bias lines (``doc/notes/line-step-peak.md``).
   * - R35
     - The 0.5 ohm strap budget counted metal alone. The kit gives about 9 ohm for each cut of Via1 to Via4 and 2.2 ohm for each TopVia1 cut, so a single stack from Metal1 to TopMetal1 is about 38 ohm. With the metal at its budget and 4 x 4 arrays from Via2 to TopVia1 at each pin, each end adds 1.8 ohm, and at slow and 1.6 V MP is left 0.343 V against the 0.35 V it was sized for. The line row can't see it, because the extraction is capacitance only.
     - medium
     - The macro script counts the cuts at every level, for resistance and for current, and holds the total for each side at 0.5 ohm.
     - the script's printed figure, and a short test of the count on a path with a known number of cuts
     - For the drawn power_stage, the layout script counts metal and via cuts level by level from its own geometry and the typical sheet and cut resistances of the SG13G2 Process Specification, and stops without writing a GDS if either path is over 0.25 ohm, the cell's share of the 0.5 ohm, or any piece is over the kit's current rule at 10 mA. The macro script carries both paths on from the macro's pins and stops at 0.5 ohm: ``make layout`` printed 0.1250 ohm from the VIN pin, which is power_stage's own TopMetal2 bar, to MP's sources, and 0.1409 ohm from MP's drains through 33 TopVia2 cuts to the VOUT pin (script geometry, not extraction), with no piece above 26 % of its rule. ``tests/test_path_resistance.py`` checks the count and the sum on a path with a known number of cuts at each level.
   * - R36
     - The CPU budget has no room for the macro. The last whole run took 10,033 CPU-s against 10,000, and five analog configurations, the macro's DRC, LVS and extraction and six regulator transients add roughly 300 to 600 CPU-s before the wake and shutdown benches.
     - medium
     - ``.ci/run`` prints the CPU time of each configuration, and each change pays for what it adds. The dead_start rows, for example, can take their release from EN, because EN going high is the same start.
     - ``.ci/run``, with a target of at most 10,000 CPU-s
     - Built, and the budget is not met. ``make test`` prints the CPU time of each configuration. The clean-clone ``.ci/run`` of commit 98d1341 took 16,328 CPU-s: 16,039 CPU-s for the regulator's configuration and 31 to 61 s for each of the five drawn cells' own. Two cuts came with the drawn leaves: the loop bench starts the enable cell on, so its operating points take second-order steps, and the drawn cells are simulated with each transistor's fingers merged into one device (``doc/notes/cpu-time.md``). The item stands in ``signoff/pending``. With bias_gen, enable and the macro drawn, the loop and noise benches take their operating-point transients in 50 ns steps instead of 200 ns, which the drawn chains need, and the macro's configuration adds its DRC, LVS, extraction and six transients of the extracted macro (about 100 CPU-s each at tt). The clean-clone run of commit 4c2044a, the first with every leaf drawn, did not end within the CI machine's two hours. Its run folders showed Sparse 1.3's fill-in and the loop bench's four operating points per point as the causes; the regulator's configuration now solves with KLU, the loop bench measures both probes from one S-parameter analysis and its small step at the configuration's tolerance, and the noise bench starts without its supply ramp (``doc/notes/cpu-time.md``). The regulator's configuration still took 19,360 CPU-s in the clean-clone run of commit c794af3 (a 30-minute noise time-out included), about twice the target, and the item stood in ``signoff/pending``. Met since: the trim is chosen inside the transient that takes its readings (three starts from rest a sample instead of four), the model's amplifier runs one transient for each temperature from a supply ramp, and each planted fault rebuilds only the leaf it patches. The clean-clone ``.ci/run`` of commit 763813c printed 7,582 CPU-s in 1,490 s of wall time on 8 cores with nothing else running, 6,944 of them in the regulator's configuration (``doc/notes/cpu-time.md``), and the item has left ``signoff/pending``.

The landed macro was reviewed a seventh time. Its clean-clone ``.ci/run`` and
runs of held-out cases on the same netlists gave R37 to R40, R46 and R47, and a
reading of the margin and yield plan, the cells and their notes, worked by hand,
gave R41 to R45. The last column gives what has been built and run for each.
R42 to R45 and R47 were taken up by the margin work on the drawn macro, and the
clean-clone run of commit c946a4d shows each.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 16 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown
   * - R37
     - At the trim point (27 C, 3.3 V, 1 mA, code 0) the untrimmed error of the 20 trim samples had a standard deviation of 1.33 to 1.57 % at the three corners (the clean-clone run of commit e2a480d), about 7 to 8 mV at the amplifier's input against the plan's 3 mV. The trim corrects -3.5 to +4.0 %, only 2.1 to 2.4 sigma on the high side.
     - high
     - Find the group that sets the offset (R41) and bring the sigma to at most 0.8 % at every corner, held by a row.
     - trim: the signed figure ``trim_point_error_pct``, and the row ``untrimmed_sigma`` on it (samples = 20, statistic = "sigma", max 0.8)
     - Built. The tail's ceiling XMcl is gone, the input pair is 32u/2u and the mirror loads 8u/3u (``doc/notes/offset-budget.md``). The clean-clone ``.ci/run`` of commit b04dbe5 read 0.688, 0.692 and 0.687 % at tt, slow and fast, with the divider's XCB at 0.64 pF (below). One sample (12, at +2.14 % at tt) sets most of it, and the other 19 give 0.52 %. The enlarged pair first raised four start-up peaks at fast past 1.32 V (1.3552 V at the dead start), because the divider's tap lagged VOUT on the faster rise; XCB went from 0.88 to 0.64 pF and the same run reads 1.2779 V there (``doc/notes/offset-budget.md``). The clean-clone run of commit c946a4d, whose blocks before error_amp changed and so drew other samples from the same seeds, reads 0.381, 0.386 and 0.378 %.
   * - R38
     - The model's random offset rested on four amplifier samples, one of which (10.5 to 12 mV) set the spread of the 1,000 draws, so the trimmed worst read 1.48 to 1.60 % against the stretch row's 0.8 %.
     - high
     - At least 20 amplifier samples at 27 C and 3.3 V for the random term, and the temperature and supply shape from fewer, paid for elsewhere.
     - model at every corner, with its draws' sigma at the trim point (``model_untrimmed_sigma``) beside the trim bench's
     - Built. Seeds 1 to 4 still run at every supply and temperature, and seeds 5 to 20 run at 27 C and 3.3 V only. A draw's offset is r k(T, VIN) + e(T, VIN), with r from the 20 samples, k the least-squares slope of the four full samples on their own trim-point deviation and e what the slope leaves (``lioq/model.py``). The 16 added samples cost 106.5 CPU-s at tt on the design before this change (``signoff sim signoff/lioq.toml model --corner tt``: 212.3 against 301.4 s). In the clean-clone run of commit b04dbe5 the random offset reads 2.06 to 2.08 mV, the draws' sigma at the trim point 0.418 to 0.421 % beside the trim bench's 0.687 to 0.692 %, and the trimmed worst over the draws 0.352 to 0.376 %, which meets the stretch row. The run of commit c946a4d reads 0.417 to 0.419 % and 0.344 to 0.356 %.
   * - R39
     - The macro's planted slip (VFB's via on the VREF pin line) was caught by ``layout/top_wiring.py``'s own check of merged nets, so ``make layout`` stopped before sign-off's LVS saw it.
     - medium
     - The fault draws the macro's GDS without the step that writes the wiring include, and sign-off's LVS catches it.
     - the macro's configuration, its fault entry (``build = "make top"``, ``fails = "lvs"``)
     - Built. ``make top`` draws the top alone from the leaves in ``build/layout``. ``signoff run signoff/lioq_ldo.toml --only lvs,faults`` on a copy of the tree passed the clean LVS (346 devices, 10 ports) and caught the slip in ``lvs:lioq_ldo`` (unmatched net vfb). ``layout/top_wiring.py`` run by hand on the patched top still stops with "nets VFB, VREF are joined in the drawn top".
   * - R40
     - With VOUT held at 1.2 V from outside, EN low and VIN at 0 V, tens of mA flow from VOUT into VIN, and with VIN floating VIN rises to about 1 V. The datasheet said nothing of it.
     - medium
     - A bench that prints the reverse current in both cases, and an application note.
     - backfeed at tt and fast, its three printed rows of the project's own; the datasheet's section Output above the input
     - Built. The clean-clone run of commit b04dbe5 read 36.8 and 39.1 mA with VIN at 0 V, and VIN at 0.937 and 1.049 V with the source supplying 94.2 and 153 uA when VIN floats (tt and fast). Most of the current with VIN at 0 V flows in the channels of MP and MSP, not in their junctions.
   * - R41
     - The plan blamed the dynamic sinks and the mirror loads without a measured budget, and a hand estimate from the kit's coefficients gave only about 3.5 mV for all of error_amp.
     - high
     - Size the remedy from measured shares, each a sigma over seeds, on the project's netlists before and after the change at tt, slow and fast, and account for the gap between the loop and the regulator.
     - ``python3 -m lioq.offset_budget``, its tables in ``doc/notes/offset-budget.md`` and the datasheet
     - Built. Before the change (extracted, commit 396a983) the dynamic sinks gave 3.74 mV and the loads 3.07 mV at tt over 20 seeds, 4.95 mV in root-sum-square of every group and 5.99 mV with every error_amp device. The hand estimate was low because the tail's ceiling held the dynamic tail at 2.4 uA instead of four times the copy, so the pair carried a sixth of a sink's current. After the change the same runs give 1.80 and 0.87 mV, 2.13 mV in all and 2.09 mV with every device, with the named groups within 10 % of that at slow and fast. The regulator's higher figure is mostly sample 12, whose error_amp draws the loop reproduces (9.99 mV).
   * - R42
     - The remedies for the offset spend the room that the load step needs: the undershoot at slow moves 0.27 to 0.45 mV for each fF on V1.
     - high
     - A budget of 10 fF on V1 shared by every change, and the load step at slow rerun with each.
     - loop and load_step at slow
     - Built. The offset change added 0.1 fF of wiring on V1 inside error_amp and took 0.12 fF off it in the top. The margin work added 1.84 fF with the supply-fall follower in overshoot (an AC run of the extracted cell alone at slow, old cell against new) and 0.5 fF where ON crosses the V1 spine in power_stage, and took XCv1 (31 fF, with 1.7 fF of its wiring) out of power_stage, so V1 carries about 31 fF less than before, with 2.4 fF of the 10 fF spent on additions. The load step at slow was rerun with each change (``doc/notes/load-step-slow.md``, ``doc/notes/fast-fall-dip.md``). The clean-clone run of commit c946a4d reads an undershoot of 212.2 mV at slow, overshoot 138.6 mV and settling 5.61 us.
   * - R43
     - The plan put MP's late wake at slow on a high I_th. In the loop the unit current is lowest at slow, so I_th is too, and what slows V2 is its pull-down.
     - medium
     - Speed V2's pull-down without lowering I_th.
     - load_step and loop at slow; second_stage's own row
     - Built. Larger copy and mirror ratios with N raised alike stopped near 217 mV whatever the ratio, and 1:4 with N = 200 rang at 27.7 % with no load. Instead half of the 4 pF Miller capacitor now hangs off V2 through XRz (rhigh, 1u by 5u, 10.5 kohm at slow), so V2 runs ahead of that half on the edge and MP wakes sooner, with the copy, the mirror and N unchanged. I_th at slow in the regulator reads 179.5 uA at 1.6 V and 148.2 uA at 3.3 V (a scratch copy of the slow load_step deck with the load ramped from 0 to 0.6 mA, MSP current where MP carries a tenth), against 179.4 uA before. The rows ``load_undershoot_margin`` (regulator) and ``macro_load_undershoot_margin`` (extracted macro) hold the undershoot to 225 mV at every corner; the clean-clone run of commit c946a4d reads 212.2 and 215.2 mV at slow, the ring at most 20.5 % (row now at most 22.5 %) and the all-loop margin at least 51.5 deg (``doc/notes/load-step-slow.md``, ``doc/notes/loop-damping.md``).
   * - R44
     - The line transient's peak was put on MP's drain junction, which explains about 6 mV of the 124 mV rise.
     - medium
     - Measure the currents into VOUT during the edge, then act on the active part.
     - line_step at slow
     - Measured. The charge into VOUT from the start of the rise to the peak, at slow and no load, comes 64 % from MSP while V1 lags VIN and 45 % through Cm as V2 follows VIN, with the pull-down and the divider taking 15 % back; MP's junction and the power stage's wiring give about 4 mV of the 117 mV (scratch copy of the slow line_step run, table in ``doc/notes/line-step-peak.md``). A pull-up of V1 from the supply-fall follower's sense came too late (1.3176 V against 1.3170 V) and was dropped. The row is met without a change aimed at it: 1.3171 V at slow in the clean-clone run of commit c946a4d.
   * - R45
     - Blanking the discharge alone leaves the fast fall's dip at 1.01 to 1.06 V at slow.
     - medium
     - V1 follows a falling VIN through an active pull-down triggered by dVIN/dt, with only a few fF on V1.
     - fast_fall at every corner
     - Built. A follower in overshoot takes V1 down with a falling VIN: 0.12 pF from VIN onto a sense node whose current, passed by a common-gate NMOS, pulls a node against a 1:180 copy of MSP, and a PMOS follower from that node onto V1 (0.3 fF there). Nothing flows at rest, and the discharge did not need blanking. The lowest output after the fall reads 1.144 V and the time outside 2 % 8.27 us at worst in the clean-clone run of commit c946a4d (0.900 V and 11.74 us before), and both rows have left ``signoff/pending`` (``doc/notes/fast-fall-dip.md``, attempts 4 to 7).
   * - R46
     - A plain ``op`` of the regulator fails every stepping method, and its fallback transient lands in the dead state, so every analysis starts from rest and the sign-off took 11,643 CPU-s in the clean-clone run of commit e2a480d.
     - medium
     - Cut the starts from rest, never rows or samples; each new bench pays for its CPU time.
     - ``.ci/run`` prints each configuration's CPU time, within 10,000 CPU-s in all
     - Built. The failure was repeated on the drawn regulator and is in ``doc/notes/op-convergence.md`` (KLU and Sparse 1.3, singular matrix at joints inside bias_gen's rhigh strings, the fallback at VOUT -70 uV and 6 uA). The CPU cuts are in ``doc/notes/cpu-time.md``. The clean-clone ``.ci/run`` of commit b04dbe5 printed 7,464 CPU-s, 6,707 of them in the regulator's configuration (8,694 and 7,984 in the run of commit de8c9b4, the same design). With the EN edge bench and the margin work, the clean-clone run of commit c946a4d printed 9,458 CPU-s, 8,939 of them in the regulator's configuration. With the benches' CPU cuts for the protection blocks, the clean-clone run of commit 6823d9f printed 4,498 CPU-s, 4,130 of them in the regulator's configuration, against 7,693 and 7,278 in the run of commit 60491ec (the same circuits) made after it on the same machine.
   * - R47
     - The enable cell's on line chatters on a slowly rising EN (five transitions in 6 us at fast).
     - medium
     - The hysteresis acts before the sense node can return.
     - an EN bench with 1 V/ms edges that counts the on line's transitions, with a row at exactly one
     - Built. The on-state chain of the enable cell is one chain from VIN to sense, whose 16 pieces next to VIN XMsw shorts while off, so the current into sense can only fall at turn-on; XCf (41 fF from sense to OFF) and XCh (9 fF from sense to nhy) take the kick of ON's edge, and XMcr holds XCs's free plate at VIN while on (``doc/notes/enable-chatter.md``). The bench ``enable_edges`` counts the changes of state of ON and OFF on 1 V/ms edges at 0 and 10 mA, and four rows hold each count at exactly one; every count reads 1 at every corner in the clean-clone run of commit c946a4d (3 to 11 before).

Review of the plan for a current limit and the landed margin work
-----------------------------------------------------------------

The plan for the current limit and power-good was reviewed by reading, before
either block existed, and the landed macro was run again on a clean clone
with cases its benches did not hold. R51 and R52 come from the first, R53 to
R55 from the second. R48 to R50 concern power-good, which the next section
takes up with R52's share for it.
The last column gives what has been built and run for each; the figures come
from the clean-clone ``.ci/run`` of commit 1274214, against the clean-clone run
of commit aa2aef7, whose circuits are those of commit c946a4d.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 16 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown
   * - R51
     - A current_limit leaf with V1 and V2 as ports needs a V1 branch across the macro, 4.5 to 14 fF against the 7.7 fF left of V1's 10 fF, and the undershoot at slow grows 0.3 to 0.45 mV per fF.
     - medium
     - The replica of MSP and the V1 lift go into power_stage beside the V1 spine, the replica of MP and the V2 lift beside the V2 spine; only the replicas' currents and the lifts' gate line cross to current_limit.
     - load_step, loop and line_step at slow; the macro's load step
     - Built. XMrsp (1:160) and XML1 sit at the V1 spine, XMrp (1:140), XML2 and the kick device XMK2 at the V2 spine, and ISP, IMP, LIFT and KICK leave the east edge (``doc/notes/power-stage-layout.md``). V1's wiring grows by 0.08 fF in the cell and 0.19 fF in the top besides the replica's 0.5u gate and the lift's drain, well inside the 7.7 fF. The undershoot at slow reads 212.44 mV against 212.18 mV, and 215.22 mV against 215.24 mV on the extracted macro. The line transient's peak at slow reads 1.3178 V against 1.3171 V, most of it MP's replica passing its share of MP's current into VOUT while V2 lags VIN (``doc/notes/current-limit.md``); it and the other rows that lost a little room stand as open items in ``signoff/pending``.
   * - R52
     - The CPU line had too little room for the protection blocks.
     - medium
     - Each new bench pays for itself inside the budget, with the growth of the existing benches measured.
     - ``.ci/run`` prints each configuration's CPU time
     - Built for the current limit. The overload bench took 67 s of run folder time for its three corners and the start into a short 6 s at fast, and current_limit's own configuration 16 CPU-s. The growth of the other benches was read from the run folders of three clean-clone runs on this machine rather than from single runs at one corner: the whole run printed 4,576 CPU-s before the limit and 4,326 CPU-s with it (commits aa2aef7 and 1274214), inside the run-to-run spread (``doc/notes/cpu-time.md``). The power-good part stays with power-good.
   * - R53
     - A 1 ohm short from 10 mA holds 152 mA at tt, beyond power_stage's current rule near 38 mA, and when it goes VOUT reaches 3.16 V.
     - high
     - The current limit, and a recovery row at 0 and 100 pF that also covers a step of the load from the limit to none.
     - overload at every corner
     - Built. The limit holds 13.7, 17.9 and 28.7 mA into 1 ohm at slow, tt and fast, with the knee at 18.4, 19.1 and 26.2 mA. After each short goes, once with the 10 mA left on and once with the whole load, VOUT peaks at most at 1.301 V (fast, no capacitor) and is back within 2 % within 1.6 us. A kick of V2 on a fast rise of VOUT, on its own line, holds the peak down (``doc/notes/current-limit.md``). At a scratch corner outside the sign-off's, ff MOS with wcs rhigh, the peak with no capacitor reads 1.327 V, an open item.
   * - R54
     - nm in overshoot's supply-fall follower floats while EN is low, so XMq pulls V1 down against the hold and the input current creeps.
     - medium
     - nm gets a driven level while off.
     - shutdown, its input current settled over the last milliseconds of a long off state
     - Built. XMCnm holds nm at VIN from the on line, on a new ON port of overshoot, and the shutdown bench holds EN low for 10 ms and reads the current over 8 to 9 and 9 to 10 ms (``doc/notes/follower-node-off-state.md``). In the clean-clone run the current with EN low reads 10.24 nA at tt, 2.58 nA at slow and 26.42 nA at fast, the two windows within 0.02 % of each other.
   * - R55
     - The output through a 10 us supply ramp with EN low reads 0.0974 V at tt against 0.1 V, and the charge through MP and MSP moves with the NMOS and PMOS corners apart.
     - medium
     - Name the devices that carry the charge and how they move, and hold the output at 0.09 V at every corner with a row of the project's own.
     - shutdown at every corner
     - Built. MP's channel carries most of the charge while V2 lags VIN, MSP's share grows with a slow NMOS and a fast PMOS (``doc/notes/off-state-ramp.md``). XMCN8 in bias_gen at 2u brings the hold forward, and XMC2 at four fingers of 10u takes V2 up with VIN. The clean-clone run reads 73.0, 78.0 and 63.5 mV at tt, slow and fast against the new row's 90 mV.

Power-good
----------

R48 to R50 and the part of R52 that concerns power-good were taken up when
the power_good leaf was built. The last column gives what was built and the
run that shows it; the regulator's figures come from the clean-clone
``.ci/run`` named in the datasheet's section Power-good, and the cell's from
``signoff run signoff/power_good.toml`` on its drawn cell with the drawn
divider.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 16 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown
   * - R48
     - The sense point in the lower string reaches VREF only at 1.24 V, so PG would never rise.
     - high
     - Split XRT9 about 17 kohm above tap_m8 and take PGS there.
     - the power_good cell's thresholds at every corner and over 20 samples; startup and wake print PG
     - Built. XRT9 is drawn as 71.38 um over 24.28 um with PGS between them, at 0.44843 of VSNS, and leaves on the divider's west edge (1.28 fF on the extracted cell); the divider's sign-off passes again with the trim step at 0.0073, 0.044 and 0.071 mV. On the cell's bench PG rises at 1.0947 to 1.1293 V of VOUT over 20 samples at each corner, and a start-up releases PG with VOUT at 1.192 to 1.201 V (``doc/notes/power-good.md``, ``doc/notes/feedback-divider-layout.md``).
   * - R49
     - PG was to fall within 10 us of EN falling, but the off line rises 17 to 42 us after EN falls.
     - medium
     - PG falls within 1 us of the off line rising, before VOUT has fallen 50 mV at 10 mA, with the EN-to-off time printed.
     - the wake bench's case at 10 mA and 100 pF, whose EN falls from 0.9 V, at every corner (until the sign-off's cost was cut, a fourth copy in the shutdown bench with EN falling from VIN)
     - Built, and met on the drawn cell after four attempts. A pseudo-NMOS path from OFF takes PG down through XMpo and XMgo ahead of the hold, which turns the pass devices off a few nanoseconds after OFF passes an NMOS threshold, while 10 mA takes 100 pF down 0.1 V/ns. On the drawn strip the row first missed (VOUT had fallen 31.0, 51.0 and 64.0 mV at slow, tt and fast in the clean-clone run of commit f973673); with XMoi_p, which drives off_d across the strip, at 2u/0.5u, VOUT has fallen 1.9, 14.0 and 17.3 mV at slow, tt and fast when PG passes 0.2 V, PG is under 0.2 V within 0.008 us of the off line, and the off line rises 21.2 to 31.7 us after EN falls (``doc/notes/power-good-regulator.md``).
   * - R50
     - A rise of PG in under 1 us onto a nearly settled VOUT dips it by 7 to 12 mV.
     - medium
     - The rise takes 3 to 10 us into 1 pF; every regulator bench loads PG with 1 pF only.
     - startup prints VOUT's and VREF's moves at PG's edge; the cell's bench prints both edges
     - Built. PG's rise is set by an NMOS threshold across rhigh and takes 7.87, 5.81 and 4.16 us into 1 pF at slow, tt and fast on the cell's bench; its fall takes 1.2 to 3.3 ns. On a start-up PG's own share of VOUT's move at its rise is 0.26 to 0.50 mV and of VREF's 0.015 to 0.044 mV (a second start with PG's load at 1 fF subtracted). Every regulator bench loads PG with 1 pF. The driver runs from VOUT through XRv (33 kohm at tt), because PG's 1 pF and the driver's Miller capacitor on VOUT through the driver's channel alone took the ring at slow, no load and no capacitor to 22.95 % against the row's 22.5 %; with XRv it reads 20.31 %.
   * - R52
     - The CPU line had too little room for power-good's thresholds read on the regulator.
     - medium
     - Thresholds, hysteresis, filter and drive are read on the cell's own bench; the regulator's benches print PG beside their own figures.
     - ``.ci/run`` prints each configuration's CPU time
     - Built; the CPU bound is missed and stands in ``signoff/pending``. The thresholds, hysteresis, filter and drive are read on the cell's own configuration (403 CPU-s, its 20 samples at three corners included), and no bench runs the regulator for PG alone. The whole run is still under the 10,000 CPU-s of that row, but not within two thirds of the CPU time of commit 60491ec on the same machine, the bound that the CPU cut set: the clean-clone run of commit ce84224 printed 8,498 CPU-s with nothing else running, against about 5,130, and 4,326 CPU-s before power-good. Every bench carries the cell, and those that only carry it grew by 24 to 64 %; the loop bench's two transients from rest a point need 100 ns steps, and three cuts of it are recorded as failed (``doc/notes/cpu-time.md``). The cut that followed is R59's, below.


Review of the plans for the sign-off's cost, the no-load current and the views
-------------------------------------------------------------------------------

The plans for cutting the sign-off's cost, for a lower no-load current and for
the integrators' views were reviewed by reading and by runs of the landed
netlists, before any of their work was built. R59 concerns the sign-off's cost
and was taken up first; the others stay open until their work is built, and
their last column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 16 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown
   * - R56
     - PSRR read from an .ac at the loop bench's operating points is the open loop's: the bench's breaks are 1e15 ohm in any small-signal analysis and its four ports carry 1 V each, so VOUT/VIN at tt, 1 mA, 100 pF and 3.3 V read +46.2 dB at 10 Hz where the closed loop reads -69.8 dB. Each added analysis would also repeat the transient from rest.
     - high
     - VIN as a fifth port of the S-parameter analysis with both breaks closed in the reduction, or an .ac in a bench without breaks, checked once against a closed-loop .ac within 1 dB, at no added start in the loop bench.
     - the PSRR figures at 10 Hz, 1 kHz and 100 kHz and a one-point comparison with a closed-loop deck (tt, 1 mA, 100 pF)
     - Not yet run. No PSRR figure is printed yet; the datasheet's PSRR is part of the datasheet work.
   * - R57
     - The no-load target of the plan could not be reached by the ways it listed, and removing the pull-down on VOUT cuts MSP's gm at no load and the margin at no load and 100 pF from 59.1 to about 51.5 deg at fast.
     - high
     - The target is the no-load current at most 2.7 uA at tt with the undershoot no worse, the margin at no load and 100 pF at least 55 deg at fast, and the wake after the supply a gating row.
     - quiescent at tt and over 20 samples, load_step and loop at slow, loop at fast, wake at slow
     - Not yet run. The no-load current reads 3.1327 uA at tt (``signoff/pending``).
   * - R58
     - A figure of merit that multiplies the undershoot at slow by the no-load current at tt describes no part, and no bench can print it.
     - medium
     - The load_step bench prints its own settled no-load input current and the figure of merit at every corner, with no limit.
     - load_step at three corners
     - Not yet run.
   * - R59
     - A CPU ratio alone can be decided by the machine's state: the same build read 7,693 and 11,101 CPU-s on one machine. The room that the CPU cut had won was gone once power-good was in, and a ring read from the S-parameter data reads about one point low.
     - medium
     - The bound holds in CPU time and in summed Newton iterations against commit 60491ec's; every bench that later work adds is paid by a cut in the same change; the ring stays defined by the 5 % transient step.
     - ``.ci/run`` prints the CPU time and the regulator's summed iterations; ``make test`` prints each bench's
     - Built; the bound is missed and stands in ``signoff/pending``. Every deck ends with ``rusage all``, ``make test`` prints each bench's Newton iterations and accepted time points beside its run-folder time (``lioq/bench_times.py``, tested on logs with known counts and on logs without them or garbled, which fail), and ``.ci/run`` ends with the regulator's sums. Run one after the other on this machine, commit 60491ec with the counts added printed 7,778 CPU-s and 4,398,293 iterations, and commit 9905a86 7,840 CPU-s (101 %) and 3,189,310 iterations (72.5 %); the green clean-clone run of commit ecc74d9, 48 minutes later, printed 8,272 CPU-s and 3,261,824 iterations. The loop bench went from 1,459,134 to 605,811 iterations, after power_good's cmd spine moved off off_n, where it had rung at 1.6 V, and with abstol 1e-12 and 150 ns steps in its transients from rest; the wake, shutdown, trim, model, slow-ramp and backfeed benches were cut too. An iteration costs about a third more than in 60491ec, with 2,926 equations against 2,420. The ring stays the 5 % transient step's; at tt, no load, 100 pF and 3.3 V it sits at the rule's resolution and reads 6.20 % against 1.92 %, an open item. Every other figure with a limit moved toward it by at most 2 % of its row's room (``doc/notes/cpu-time.md``).
   * - R60
     - The pin model's agreement row could pass while the model is wrong: the regulation bench prints no VOUT at the trim codes, the wake is the datasheet's own figure, and the held current, thresholds, EN levels and drop-out were never compared. A real output in Icarus starts at 0.0, so a test on X never fires.
     - medium
     - A command bench makes its own transistor figures in one tt transient and compares every constant the model carries; VOUT is checked for NaN and its off-state value, PG for X.
     - the command bench, with test cases of a wrong held current and a flipped trim sign that must fail
     - Not yet run. There is no pin model yet.


Load step at the ends of the supply and temperature ranges
-----------------------------------------------------------

The sign-off's corners run the slow MOS cold and the fast MOS hot, and the
load-step rows swept neither the supply nor the temperature, so no run had put
the slow MOS at 85 C. The finding came from a run of the project's own load-step
bench at that crossing. The last column is from the clean-clone ``.ci/run`` of
commit d987ccc, every leaf and the macro drawn and extracted, which ended with
every configuration in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 16 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Shown
   * - R63
     - ss, 1.6 V, 85 C: the 0 to 10 mA edge dips 304.77 mV (308.23 mV on the extracted macro) against 250 mV. MSP carries at most 1.7 mA there, and MP wakes 185 ns into the edge, because the 1:80 copy that pulls V2 down runs short of drive hot while the V2 pull-up, a copy of the bias unit, nearly doubles from -20 C.
     - high
     - Rows on undershoot, overshoot and settling at every crossing of 1.6 and 3.3 V with -20 and 85 C at each corner, in the regulator's configuration and on the macro. MSP at 120u with each copy at its ratio, MP at 660u in the same two rows, Cm1 at 0.22 pF.
     - load_step at twelve crossings in both configurations; loop at every corner and at 85 C for tt and slow; line_step at slow
     - Built. The worst crossing is ss, 1.6 V, 85 C at 236.19 mV (238.95 mV on the macro); overshoot and settling hold at 139.61 mV and 5.70 us, both at slow. The phase margin reads at least 60.22 deg, the all-loop margin at least 49.82 deg against 51.90 deg before, the ring at most 20.24 % and the line transient's peak 1.3173 V (``doc/notes/load-step-hot.md``).
