Lioq datasheet
==============

Lioq is an output-capacitorless LDO hard macro in IHP SG13G2. It takes 1.6 to
3.3 V and gives a trimmed 1.2 V rail for an always-on digital domain, from no
load to 10 mA, with at most 100 pF on the rail and no external capacitor. A
small sub-power PMOS carries light loads in a two-stage loop. Above a threshold
current of a few hundred microamps a non-inverting second stage wakes the main
power PMOS and the loop becomes three-stage. The error amplifier takes extra
current from a copy of the sub-power current, so it is fast under load and
draws about 3 uA in all at no load. A 4-bit trim sets the output after one
measurement at test. EN powers the regulator down. While it is low, every bias
line sits at a rail, both pass devices are held off and VOUT is pulled to VSS.
A current limit holds a short on VOUT at 14 to 29 mA over the corners.

Every figure below names the run that made it. The tables of the regulator,
and the sections Accuracy, Start-up and supply events, Power-down, Current
limit, the regulator's part of Power-good, Error model, Output above the input
and Known limits, are from ``signoff run signoff/lioq.toml`` in the clean-clone
``.ci/run`` of commit d987ccc, with MSP at 120u, the current limit and
power-good; the README's table gives that run's figure for every row. The
power_good cell's own figures are from the clean-clone run of commit ce84224,
whose cell is the one drawn now. The runs simulate every leaf from its extracted netlist
(capacitance only), with each transistor's fingers merged into one device, and
load the nets between blocks with the drawn top's wiring
(``cells/top_wiring.spice``).
signoff's own table of the run labels every row "configured". The section
Drawn cells gives the macro's own figures from the same run. The curves under
Typical curves were drawn by ``make plots`` on the commits their captions
name, before MSP was widened, and were not drawn again. Figures of the error
model say "model". The offset budget under Accuracy is from ``python3 -m
lioq.offset_budget`` on the netlists of commit b04dbe5, before MSP and the
amplifier's copy XMcp were widened by half and Cm1 went from 0.24 to 0.22 pF,
and was not run again.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VIN
     - supply
     - 1.6 to 3.3 V
   * - VSS
     - ground
     -
   * - VOUT
     - output
     - 1.2 V, 0 to 10 mA, 0 to 100 pF
   * - VSNS
     - input
     - feedback sense, tied to VOUT at the load
   * - VREF
     - input
     - 0.5 V reference, sees only a gate
   * - TRIM0 to TRIM3
     - input
     - trim code in two's complement, levels of the 1.2 V domain, 0000 nominal
   * - EN
     - input
     - enable, active high, a gate input that may sit above VIN, driven or
       tied

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - VIN
     - 1.6 to 3.3 V
     - stays in range once up (see Start-up and supply events)
   * - Temperature
     - -20 to 85 C
     -
   * - Load current
     - 0 to 10 mA
     -
   * - Load capacitance
     - 0 to 100 pF
     - no external capacitor
   * - VREF
     - 0.5 V
     - characterised from a 20 kohm source with 1 pF to VSS
   * - TRIM0 to TRIM3
     - VSS or VOUT
     - characterised through 10 kohm
   * - EN, on
     - 0.9 V and above
     - characterised through 10 kohm, at 1.6 and 3.3 V
   * - EN, off
     - 0.4 V and below
     - the same

Electrical characteristics
--------------------------

Typical is the tt corner (3.3 V, 27 C, the worst tt point where a row has
several). Minimum and maximum are over the tt, slow (ss, 1.6 V, -20 C,
resistors and capacitors at their worst case) and fast (ff, 3.3 V, 85 C, at
their best case) corners, and over the mismatch samples where a row has them.
Every row is from the clean-clone run of commit d987ccc, with every leaf and
the top drawn and extracted and EN tied to VIN through 10 kohm where a bench
does not drive it, except the trim step and range, which are the model's. The
rows at the supply and temperature ends run the load step at every crossing of
1.6 and 3.3 V with -20 and 85 C at each corner, and their typical figure is
the worst of tt's four crossings. The enable bench runs at 1.6 and 3.3 V at
every corner, so minimum and maximum of the EN rows cover both supplies.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Output error at code 0
     - 0, 1 and 10 mA, against 1.2 V
     -
     - 0.040
     - 0.073 (fast)
     - %
     - regulation
   * - Trimmed output error
     - 1 mA, 1.6 to 3.3 V, -20 to 85 C, one trim at 27 C
     -
     -
     - 0.272 (tt sample 12)
     - %
     - trim, 20 samples at each corner
   * - Untrimmed output error
     - the same at code 0
     - 0.026 (fast sample 4)
     -
     - 0.948 (fast sample 18)
     - %
     - trim, the same 60 samples
   * - Line regulation
     - 10 mA, 1.6 V against 3.3 V, slow, -20 C
     -
     -
     - 0.0032
     - %
     - line
   * - No-load input current
     - 3.3 V, 27 C, divider included
     -
     - 3.08
     - 3.52 (tt sample 3)
     - uA
     - quiescent, nominal and 20 samples at tt
   * - No-load input current
     - slow (1.6 V, -20 C) and fast (3.3 V, 85 C)
     - 1.86 (slow)
     -
     - 5.63 (fast)
     - uA
     - quiescent
   * - Input current with EN low
     - no load, 3.3 V, 27 C, VOUT free and held at 1.2 V through 1 kohm, the
       higher of the two
     -
     - 10.24
     -
     - nA
     - shutdown
   * - Input current with EN low
     - the same at slow and fast
     - 2.76 (slow)
     -
     - 27.00 (fast)
     - nA
     - shutdown
   * - Output with EN low
     - 200 us after EN falls, no load, 100 pF
     -
     -
     - 0.0001 (fast)
     - V
     - wake
   * - Output with EN low
     - through a 10 us VIN ramp from 0 V and 10 ms after it, no load, 100 pF
     -
     - 0.0733
     - 0.0779 (slow)
     - V
     - shutdown
   * - EN rising threshold
     - 20 V/s ramp, 1.6 and 3.3 V
     - 0.490 (fast, 1.6 V)
     - 0.727
     - 0.838 (slow, 3.3 V)
     - V
     - enable
   * - EN falling threshold
     - the same ramp back down
     - 0.427 (fast, 1.6 V)
     - 0.639
     - 0.747 (slow, 3.3 V)
     - V
     - enable
   * - EN hysteresis
     - rising less falling threshold
     - 62.4 (slow, 1.6 V)
     - 87.5
     - 91.4 (slow, 3.3 V)
     - mV
     - enable
   * - Enable cell current, EN high
     - VIN and EN together, EN at VIN and at 0.9 V, the higher
     - 3.78 (fast, 1.6 V)
     - 25.13
     - 28.59 (slow, 3.3 V)
     - nA
     - enable
   * - Changes of state of the on and off lines
     - EN rising and falling at 1 V/ms, 0 and 10 mA, 100 pF, each line and
       edge
     - 1
     - 1
     - 1
     -
     - enable_edges
   * - Phase margin, sense pin
     - 0, 0.1, 1 and 10 mA, 0 and 100 pF, 1.6 and 3.3 V
     - 60.2 (fast, 100 pF, no load)
     - 64.1
     -
     - deg
     - loop, 16 points at each corner
   * - Phase margin, every loop (probe at V1)
     - the same points
     - 49.8 (slow, 100 pF, 0.1 mA)
     - 54.7
     -
     - deg
     - loop
   * - Ring of the fastest loop mode
     - 5 % load step with a 0.5 ns edge, the same points
     -
     - 15.8
     - 20.2 (slow, 0 pF, no load)
     - %
     - loop
   * - Load-step undershoot
     - 0 to 10 mA in 1 us, 100 pF
     -
     - 195.6
     - 200.8 (fast)
     - mV
     - load_step
   * - Load-step overshoot
     - 10 to 0 mA in 1 us, 100 pF
     -
     - 84.4
     - 139.6 (slow)
     - mV
     - load_step
   * - Load-step settling to 1 %
     - either edge
     -
     - 4.0
     - 5.7 (slow)
     - us
     - load_step
   * - Load-step undershoot, supply and temperature ends
     - 0 to 10 mA in 1 us, 100 pF, 1.6 and 3.3 V, -20 and 85 C at each corner
     - 165.7 (fast, 3.3 V, -20 C)
     - 223.3 (tt, 1.6 V, 85 C)
     - 236.2 (ss, 1.6 V, 85 C)
     - mV
     - load_step, 12 crossings
   * - Load-step overshoot, supply and temperature ends
     - 10 to 0 mA in 1 us, the same crossings
     - 64.9 (fast, 3.3 V, -20 C)
     - 96.5 (tt, 1.6 V, -20 C)
     - 139.6 (ss, 1.6 V, -20 C)
     - mV
     - load_step
   * - Load-step settling, supply and temperature ends
     - either edge, the same crossings
     - 2.5 (fast, 3.3 V, 85 C)
     - 4.8 (tt, 1.6 V, -20 C)
     - 5.7 (ss, 1.6 V, -20 C)
     - us
     - load_step
   * - Start-up time to 2 %
     - 10 us ramp from 0 V, no load, 100 pF
     - 8.6 (fast)
     - 17.0
     - 31.3 (slow)
     - us
     - startup
   * - Output noise
     - 10 Hz to 100 kHz, 1 mA, 100 pF
     - 90.0 (tt)
     - 90.0
     - 92.4 (slow)
     - uVrms
     - noise (.noise)
   * - Trim step
     - any code, -20 to 85 C
     - 5.956 (slow)
     - 6.000
     - 6.071 (fast)
     - mV
     - model_steps, model from the divider's runs
   * - Trim range, low end
     - 27 C, code -8 against code 0
     - -4.04 (fast)
     - -4.00
     - -3.98 (slow)
     - %
     - model_steps, model
   * - Trim range, high end
     - 27 C, code +7 against code 0
     - +3.48 (slow)
     - +3.50
     - +3.54 (fast)
     - %
     - model_steps, model
   * - Trimmed output error, 1,000 draws
     - as the trimmed output error
     -
     - 0.308
     - 0.348 (fast)
     - %
     - model

Accuracy
--------

Before trim the output error at the trim point (27 C, 3.3 V, 1 mA, code 0) is
set by the error amplifier's input offset, referred to the output by 1 / beta
(2.4), and by the divider's ratio. The trim corrects an untrimmed error from
-3.5 % (code +7) to +4.0 % (code -8), so the spread must stay near 0.8 % or
less for four sigma about the mean to fit inside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of the untrimmed error, 20 transistor samples
     - Mean
     - Sigma across the model's 1,000 draws
   * - tt
     - 0.443 %
     - +0.11 %
     - 0.307 %
   * - slow
     - 0.446 %
     - +0.10 %
     - 0.311 %
   * - fast
     - 0.442 %
     - +0.13 %
     - 0.305 %

The transistor figures are the trim bench's signed error at the trim point
(``trim_point_error_pct``), whose standard deviation the row
``untrimmed_sigma`` holds to 0.8 %. The twenty samples reach -0.62 to +0.88 %
at tt. The figures are from the clean-clone run of commit d987ccc
(transistors, every leaf extracted, and the model's own draws). The run of
commit c946a4d read 0.378 to 0.386 %, and that of commit b04dbe5 0.69 %, most
of it from one sample at +2.14 %. The seeds are the same, but the kit draws
mismatch in netlist order, and the extracted error_amp now lists the copy XMcp
first, so the same seeds draw other samples. The model's 1,000 draws rest on
twenty amplifier samples of their own, and read lower this time.
The model's draws take their random offset from twenty samples of the
amplifier's loop at 27 C and 3.3 V and the divider's from twenty dividers.

The offset comes almost wholly from error_amp. The budget below is from
``python3 -m lioq.offset_budget`` on the extracted cells: the amplifier's loop
at 1 mA, 27 C and 3.3 V with the kit's mismatch on one group of error_amp's
devices at a time and off everywhere else, each figure the rms deviation of the
offset over fixed seeds. Because the kit draws in netlist order, each group's
seeds are samples of their own, and the groups' root-sum-square need not equal
the sigma with every device on.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Seeds
     - tt
     - slow
     - fast
   * - dynamic sinks with their diode
     - XMsad, XMsbd, XMnd
     - 20 at tt, 10 elsewhere
     - 1.80 mV
     - 1.69 mV
     - 1.71 mV
   * - mirror loads
     - XMla, XMlb
     - 20 at tt, 10 elsewhere
     - 0.87 mV
     - 0.84 mV
     - 0.81 mV
   * - input pair
     - XM1, XM2
     - 10
     - 0.72 mV
     -
     -
   * - static sinks
     - XMsa, XMsb
     - 10
     - 0.06 mV
     -
     -
   * - cascodes
     - XMca, XMcb
     - 10
     - 0.05 mV
     -
     -
   * - tail and dynamic bias
     - XMt, XMtd, XMpd, XMnt, XMcc, XMcp
     - 10
     - 0.01 mV
     -
     -
   * - root-sum-square of the groups
     -
     -
     - 2.13 mV
     -
     -
   * - every error_amp device
     -
     - 20
     - 2.09 mV
     -
     -
   * - every other block
     - error_amp without mismatch
     - 10
     - 0.01 mV
     -
     -
   * - everything
     -
     - 20
     - 2.06 mV (0.41 %)
     -
     -

The sinks that carry the dynamic current lead, because at 1 mA the copy of
MSP sits at its ceiling and each sink carries six times it, against about two
times in each side of the input pair. Before the tail's ceiling was removed
the pair carried only the copy a side, and the same runs gave 3.74 mV for the
sinks and 3.07 mV for the loads (``doc/notes/offset-budget.md``).

Trim
----

The trim code is a 4-bit two's complement number on TRIM3 (sign) to TRIM0.
Code 0 (0000) is nominal and each step raises VOUT by 0.5 % of 1.2 V (6 mV), so
the range is -4.0 % (1000) to +3.5 % (0111). Four bits can't reach +4.0 %. The
taps of the divider are graded so that the steps are equal, which lets two
readings predict every code.

The production trim runs at 27 C, 3.3 V and 1 mA:

1. Measure VOUT at code 0 and at code -8.
2. Run ``python3 -m lioq.trim READINGS``, where READINGS holds one ``code
   volts`` line for each reading. It fits the step and the intercept, checks
   that the step lies between a quarter and twice its nominal value, and
   prints the code nearest 1.2 V with the predicted residual.
3. Program that code.

For example, readings of 1.2180 V at code 0 and 1.1700 V at code -8 give a
step of 6.0 mV and code -3, with a predicted output of 1.2000 V. A reading
outside 0.6 to 2.0 V, a missing or garbled line, or two readings at the same
code stop the trim with an error.

Start-up and supply events
--------------------------

The bias generator is a self-biased reference, so it has a dead state. A
detector compares a copy of the reference current, taken through the same
cascodes as the reference's own branches, with a current from a long PMOS
stack that owes nothing to the bias. While the copy is short it injects into
the bias lines. While the bias is dead and VOUT is still down, and until VIN
gives the amplifier its headroom (about 1.42 to 1.45 V), both pass devices are
held off, so VOUT can't follow a slow VIN ramp onto the 1.2 V domain.

Every figure is the worst over the tt, slow and fast corners, with 100 pF on
VOUT, from the bench named in the last column, in the clean-clone run of
commit d987ccc (every leaf extracted).

.. list-table::
   :header-rows: 1

   * - Event
     - Highest VOUT
     - Recovery
     - Bench
   * - 10 us ramp from 0 V to the corner's VIN, no load
     - 1.244 V (fast)
     - 31.3 us to within 2 % (slow)
     - startup
   * - 1 ms and 100 ms ramps from 0 V, no load
     - 1.231 V (fast, 1 ms)
     - within 2 % by the time VIN reaches 1.6 V
     - slow_ramp
   * - Dead bias released with VIN already steady
     - 1.277 V (fast)
     - 19.3 us to within 2 % (slow)
     - dead_start
   * - VIN from 3.3 to 1.6 V in 10 us, no load and 10 mA
     - 1.246 V (fast)
     - 10.4 us to within 2 % (slow)
     - supply_fall
   * - VIN from 3.3 to 2.0 or 1.6 V in 1 us, no load and 10 mA
     - 1.310 V (tt, 10 mA)
     - outside 2 % of 1.2 V for at most 8.27 us (tt, no load, 1.6 V); lowest 1.143 V (slow, no load, 2.0 V), 1.153 V at 10 mA; reference back within 0.31 %
     - fast_fall
   * - VIN 3.3 to 2.0 V and back with 1 us edges, no load and 10 mA
     - 1.317 V (slow, no load, on the rise)
     - within 2 % after at most 4.4 us (tt, no load, on the fall); lowest 1.098 V (slow, 10 mA)
     - line_step

The fast supply fall is harder than any battery will give. At no load the
main device's Miller capacitor couples the falling VIN into VOUT, and the
error amplifier alone would leave the sub-power device's gate behind its
source for a few microseconds, which the discharge comparator would read as
an overshoot. A follower in the overshoot network takes V1 down with a
falling VIN instead, fed by 0.12 pF from VIN, so the sub-power device keeps
conducting through the edge. It carries no current at rest and ignores a
rising VIN and ripple of 100 mV at 1 MHz.

VIN must stay within 1.6 to 3.3 V once it is up. A dip below the range that
returns within microseconds, while VOUT is still charged, fails at -20 C.
As VIN comes back through the amplifier's headroom the hold lets go, because
VOUT is not down, while the bias is still restarting, and VOUT follows VIN far
above 1.32 V before the restarted loop takes V1 and V2 back up. No bench of
the sign-off takes VIN below the range once it is up.

Power-down
----------

The enable cell turns EN into an on line and an off line at VIN levels. Its
threshold is set by an NMOS of W/L 1/28 against a long PMOS pull-up, not by a
CMOS inverter on VIN, so it stays between 0.4 and 0.9 V from 1.6 to 3.3 V at
every corner. The pull-up is one chain of 25 long pieces from VIN to the
sense node. While the regulator is off, the 16 pieces next to VIN are
shorted, so the chain carries 2.8 times the current, which gives the
hysteresis. At turn-on the current into the sense node can therefore only
fall, and small capacitors from the sense node to the off line and into the
chain take the kick of the lines' own edges, so a slow EN edge changes the on
and off lines exactly once each way. The chain works in triode at the trip,
so both thresholds rise with VIN (see the EN rows of Electrical
characteristics).

EN low forces the dead state that the restart already handles. Every node then
sits at a defined level, and no device fights another.

.. list-table::
   :header-rows: 1

   * - Node
     - With EN low
     - Held by
   * - On and off lines
     - VSS and VIN
     - enable cell
   * - EN
     - pulled to VSS, so a floating EN stays off
     - long NMOS in the enable cell, gate on the off line
   * - VOUT
     - pulled to VSS through about 10 kohm
     - rhigh resistor and NMOS switch in the enable cell
   * - PMOS bias lines (VBP, VBPC, VBPS)
     - VIN
     - PMOS clamps
   * - NMOS bias lines (VBN, VBNC and their core lines)
     - VSS
     - NMOS clamps
   * - Dead-state detector (det)
     - VSS, so every wake starts from the dead-start state however short the
       off state was
     - NMOS clamp across its start-up capacitor
   * - Injection into the bias lines, and the hold's pull-up for a dead bias
     - cut off, so they fight neither the clamps nor a VOUT held up from
       outside
     - series switches on the on and off lines
   * - Detector's reference stack
     - keeps running
     - nothing, because a switch in it would leave its channel charge to drain
       onto det for hundreds of microseconds after a wake
   * - Hold
     - on, with V1 and V2 at VIN, so MSP and MP are off
     - NMOS clamps on its control lines, and a PMOS clamp on V2 gated by the on
       line, which holds V2 up from the start of a supply ramp
   * - Overshoot network
     - pull-down and discharge gates at VSS
     - NMOS clamps
   * - Divider latches
     - keep their code, on VIN, and draw no current
     - nothing

The enable cell's own pull-up is gated off by the off line, so with EN low the
input current is the detector's stack and leakage (see Input current with EN
low).

A wake starts when EN crosses its rising threshold. The on line rises, the off
line falls, and the enable cell lets go of EN and VOUT. The clamps release the
bias lines, the detector and the overshoot network. Because det starts at VSS,
the detector reads the bias as dead and injects into the bias lines. The
reference starts, the loop's copy current pulls det up, and the injection
stops. The hold stays on while det reads dead and VOUT is still down, and lets
go once the bias is alive. The loop then brings VOUT up as after the release of
a dead bias with VIN already steady. As VOUT rises, the divider latches take
code 0 from the TRIM pins (see Trim code after a wake).

Each figure below is the worst over the tt, slow and fast corners and over 0
and 10 mA with 0 and 100 pF. Recovery is counted from the start of the EN edge.

.. list-table::
   :header-rows: 1

   * - Event
     - Highest VOUT
     - Recovery
     - Bench
   * - EN to 0.9 V in 1 us after 1 ms off, and after a 2 us low pulse
     - 1.241 V (fast)
     - 43.5 us (slow) to within 2 %
     - wake
   * - EN to 0.9 V in 1 us, 20 us after VIN came up with EN low
     - (same row as above)
     - 48.4 us (slow) to within 2 %
     - wake

A low pulse on EN shorter than a few microseconds ends before the enable cell
has turned the regulator off, because the cell's pull-ups carry only nanoamperes.
In the wake bench the 2 us pulse left det alive and VOUT within 2 % at every
corner, so its recovery reads zero. At slow the first wake after the supply
came up was the slowest of the three EN edges.

Current limit
-------------

Replicas of both pass devices, in power_stage beside their gate lines, carry
1/160 of MSP's current and 1/140 of MP's and return it to VOUT through a
6.5 kohm rhigh sense resistor in current_limit. An NMOS with its source on VOUT
turns on once the voltage across that resistor reaches its threshold, and its
current, mirrored, drives lifts that pull V1 and V2 towards VIN until the
output current is held. The threshold across rhigh needs no bias current, so
the limit works through a wake, a restart and the 2 us EN pulse, and at no
load the limit draws nothing from VIN. A short that goes leaves MP at the held
current with no load, so a fast rise of VOUT also kicks V2 up through a
0.2 pF capacitor and its own mirror. EN low holds the lifts and the kick off.

The limit is set so that VOUT falls by no more than 1 % up to 12 mA, the
10 mA rows plus 20 %, and so that a 1 ohm short holds at most 35 mA at every
corner. power_stage's stripes reach the kit's current rule near 38 mA, so
35 mA keeps 10 % to spare, and the layout scripts judge the power path's
straps and via arrays at 35 mA. At 1.6 V the replicas run out of headroom
near 1.2 V, so there the knee is MP's own dropout and the limit acts once VOUT
has fallen.

.. list-table::
   :header-rows: 1

   * - Corner
     - Knee (VOUT down 1 %)
     - Held into 1 ohm, 100 pF and 0 pF
     - Peak after the short goes, 100 pF / 0 pF
     - Back within 2 %
   * - slow (1.6 V, -20 C)
     - 18.28 mA (MP's dropout)
     - 13.73 mA
     - 1.203 / 1.203 V
     - 1.65 us
   * - tt (3.3 V, 27 C)
     - 19.10 mA
     - 17.99 mA
     - 1.257 / 1.281 V
     - 1.06 us
   * - fast (3.3 V, 85 C)
     - 26.21 mA
     - 28.77 mA
     - 1.273 / 1.303 V
     - 1.18 us

The figures are from the overload bench in ``signoff run signoff/lioq.toml``
of the clean-clone ``.ci/run`` of commit d987ccc, with every leaf extracted
and the drawn top's wiring. Each short is applied and removed in 1 us, once
on top of 10 mA and once together with the whole load, so the removal covers a
step from the limit to no load. From 20 us after it starts, the current into a
short stays within 0.03 % of its held value. A 10 us supply ramp into a short
at fast holds at most 28.8 mA from 20 us after the ramp. The spread of the limit
over the corners, rhigh's corners against the MOS corner (ss MOS with bcs
rhigh holds 21.4 mA, ff MOS with wcs rhigh 15.1 mA, on the drawn regulator at
scratch corners of commit 1274214, before MSP was widened) and mismatch at 3 sigma (7.5 %, so at most about 30.8 mA at
fast) is worked out in the current-limit design note. At ff MOS with wcs rhigh
the output after a short goes with no capacitor peaks at 1.327 V, above the
1.32 V that holds at the three corners of the sign-off.

.. figure:: plots/overload.png

   VOUT against the output current as a load conductance rises on top of
   10 mA, and VOUT and the current through a 1 ohm short held for 100 us, with
   100 pF, at tt, slow and fast.

Power-good
----------

PG tells the always-on domain that its rail is good, so the domain can take it
as its reset without a level shifter: it swings between VSS and VOUT. A
comparator in ``power_good`` compares PGS, a point inside the divider's string
above the trim taps (0.44843 of VSNS, split out of XRT9), with VREF, so PG rises
as VOUT passes about 1.115 V whatever the trim code. Once PG is up, hysteresis
moves the falling threshold 27.5 to 70 mV lower, and a filter holds PG high
through the dips of a load step or a line transient: PG falls only once VOUT has
stayed under the falling threshold for its filter time. PG is held low while EN
is low, through a path from the off line that takes it down within nanoseconds of
the off line rising and before the hold turns the pass devices off (at 10 mA VOUT
has then fallen at most 16.3 mV, against the 50 mV that the EN row allows, see below),
and while the bias is dead or VIN is short of the amplifier's headroom. The cell
draws its bias from a tenth of a unit on VBN and adds about 0.1 uA to the no-load
current.

PG's driver and its gate's pull-ups run from VOUT through XRv (rhigh, about
33 kohm at tt), so PG's 1 pF load and the driver's Miller capacitor do not stand
on VOUT through the driver's channel alone, where they rang with the loop at no
load and no capacitor. PG's rise is set by an NMOS threshold across rhigh, whose
corner spreads run against each other, so it takes 4.2 to 7.9 us into 1 pF at
every corner, slow enough that the 1.2 pC it takes from VOUT moves VOUT by well
under a millivolt, and its fall takes a few nanoseconds. As the rise starts, XMpd lets PG go while g's first fall reaches PG through XCm, so PG dips below VSS before it rises, by 86 mV at tt on a start-up (the figure below). In a held short PG stays about 0.25 V above the collapsed VOUT until the filter lets XMpd take it down, some 10 us at tt. PG is meant for a CMOS
gate: 1 Mohm from PG to VSS pulls it 44 to 76 mV under VOUT through XRv and the
driver, and a resistive load adds its current to the no-load figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising threshold, 20 samples
     - Falling threshold, 20 samples
     - Filter (fall 10 mV under)
     - Rise / fall into 1 pF
     - PG under VOUT, 1 Mohm to VSS
   * - slow (1.6 V, -20 C)
     - 1.0982 to 1.1293 V
     - 1.0688 to 1.0973 V
     - 28.33 us
     - 7.87 us / 3.3 ns
     - 76.4 mV
   * - tt (3.3 V, 27 C)
     - 1.0967 to 1.1293 V
     - 1.0553 to 1.0853 V
     - 16.38 us
     - 5.81 us / 1.2 ns
     - 58.8 mV
   * - fast (3.3 V, 85 C)
     - 1.0947 to 1.1293 V
     - 1.0328 to 1.0648 V
     - 6.53 us
     - 4.16 us / 1.3 ns
     - 44.3 mV

The thresholds and edges are from ``signoff run signoff/power_good.toml`` in the
clean-clone ``.ci/run`` of commit ce84224, on the extracted cell with the extracted divider, its string swept in DC steps at
its top, the bias from an NMOS unit diode on the corner's unit current (from
bias_gen's own row) and PG loaded with 1 pF. The filter figure is the time
from VOUT stepping to 10 mV under the falling threshold until PG crosses half of
VOUT; a dip of 1 us to 1.0 V leaves PG within a millivolt of VOUT. The cell
draws 101.8 nA at tt with PG high.

On the regulator, every bench loads PG with 1 pF, and PG's figures come from the
benches that run each event (``signoff run signoff/lioq.toml`` of the clean-clone
``.ci/run`` of commit d987ccc, every leaf extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
     - Row
   * - VOUT when PG passes 0.2 V on a start-up
     - 1.201 V
     - 1.198 V
     - 1.191 V
     - at least 1.08 V
   * - PG at 1.08 V after the start of the supply ramp
     - 52.2 us
     - 29.6 us
     - 15.6 us
     - at most 80 us
   * - PG's own move of VOUT at its rise
     - 0.27 mV
     - 0.38 mV
     - 0.54 mV
     - at most 5 mV
   * - PG's own move of VREF at its rise
     - 0.026 mV
     - 0.011 mV
     - 0.047 mV
     - at most 1 mV
   * - PG at 1.08 V after an EN edge, worst of the wake bench
     - 68.4 us
     - 44.1 us
     - 22.4 us
     - at most 80 us
   * - highest PG with EN low
     - 0.0066 V
     - 0.0055 V
     - 0.0039 V
     - at most 0.2 V
   * - off line at half of VIN after EN starts to fall
     - 30.1 us
     - 20.3 us
     - 28.7 us
     - printed
   * - PG under 0.2 V after the off line
     - 0.008 us
     - 0.000 us
     - 0.000 us
     - at most 1 us
   * - VOUT's fall when PG is under 0.2 V, 10 mA
     - 1.7 mV
     - 13.5 mV
     - 16.3 mV
     - at most 50 mV
   * - VOUT less PG through the load step
     - 0.068 V
     - 0.049 V
     - 0.055 V
     - at most 0.1 V
   * - VOUT less PG through the fast fall
     - 0.072 V
     - 0.050 V
     - 0.055 V
     - at most 0.1 V
   * - VOUT less PG through the line transient
     - 0.072 V
     - 0.050 V
     - 0.055 V
     - at most 0.1 V
   * - highest PG in a held 1 ohm short, 100 / 0 pF
     - 3.2e-08 / 3.2e-08 V
     - 1.7e-08 / 1.7e-08 V
     - 8.3e-08 / 8.4e-08 V
     - at most 0.2 V
   * - PG back at 1.08 V after the short, 100 / 0 pF
     - 22.4 / 22.5 us
     - 13.5 / 13.5 us
     - 8.9 / 8.9 us
     - at most 50 us

That run ended with every configuration in SIGNOFF PASS. The rows of VOUT less PG
take the largest difference at any instant of each event; PG follows VOUT through
XRv and the driver, about 65 kohm at slow into its 1 pF, so they include PG's lag
behind VOUT's fastest edges. In the held short PG is at VSS, and it comes back 8.9 to
22.5 us after the short goes. The no-load input current with the cell is 3.0769 uA
at tt, against 3.0272 uA in the run of commit 1274214 before power-good and the
wider MSP, under the row's 150 nA for the cell and the locked 4 uA.

.. figure:: plots/power_good.png

   VIN, EN, VOUT and PG through a start-up, a 0 to 10 mA load step, a 1 ohm short
   held for 100 us and EN low, at tt with 100 pF on VOUT and 1 pF on PG
   (``signoff sim signoff/lioq.toml`` of startup, load_step, overload and wake
   with ``--corner tt``, every leaf extracted, on commit ddf0267), drawn by
   ``make plots``.

Application notes
-----------------

Load capacitance
  The loop is stable from 0 to 100 pF at every load (phase margin in the
  table). The rail needs no capacitor of its own. More than 100 pF was not
  simulated, and the settling after a load step is a charge budget that
  grows with the capacitance.

Sense pin
  VSNS is the top of the feedback divider, and the regulator holds VSNS, not
  VOUT, at 1.2 V. If VSNS is left open, the divider pulls the feedback node to
  VSS, the error amplifier turns both pass devices fully on, and VOUT rises
  to VIN, up to 3.3 V on the 1.2 V domain. There is no internal tie, so VSNS
  must be routed to VOUT at the point of load, where it also takes out the
  IR drop of the VOUT route. The integrator must check that VSNS and VOUT are
  one net in the top-level LVS netlist, that no test mode, fuse or ECO can
  separate them, and that the VSNS route stays away from noisy lines: it
  carries only the divider's 1 uA, and a coupled disturbance on it appears on
  VOUT with a gain of 2.4 within the loop's bandwidth.

Trim pins at power-up
  The trim pins are in the 1.2 V domain, so they are valid only once VOUT is
  up. Each level shifter is preset to 0 by a small capacitor from VIN while
  the rail rises, so the pins must read 0000 (or float low) until VOUT has
  settled. The trimmed code is applied after that.

Reference pin
  VREF sees only the gates of the amplifier's input and of the hold's
  replica. The figures were taken with VREF from 20 kohm and 1 pF. Noise on
  VREF appears on VOUT with the same gain of 2.4 as the regulator's own.

EN drive
  EN reaches only the gate of the enable cell's input NMOS and the drain of
  its pull-down, so it may sit above VIN, for example from a 1.8 V driver
  while VIN is at 1.6 V. No bench drives EN above VIN. With EN high the
  pull-down is off and the pin draws only leakage. While Lioq is off, the
  pull-down sinks up to 0.54 uA from EN at 0.9 V with VIN at 3.3 V, and the
  driver must source that to turn Lioq on (operating points of the pull-down
  alone at tt, slow and fast, recorded in the design note "EN threshold of the
  enable cell", section "In the regulator"). For an always-on rail EN can be tied to VIN. The other benches
  tie it to VIN through 10 kohm.

Floating EN
  A floating EN reads off at power-up, because the off line follows VIN from
  the start of the ramp and turns the EN pull-down on. The pull-down acts
  only while Lioq is off. An EN that was driven high and is then left
  floating therefore keeps Lioq on until junction leakage at the pin brings
  it below the falling threshold. EN must be driven or tied. No bench leaves
  EN floating.

Output held up while off
  With EN low, VOUT sees about 10 kohm to VSS. A source that holds VOUT up
  while Lioq is off, such as a second regulator on the same rail, therefore
  supplies about 120 uA at 1.2 V with the nominal 10 kohm, and 77 to 159 uA
  over the corners and supplies (7.5 to 15.6 kohm for the resistor and its
  6u/1u switch together, read by the regulator's enable bench with every leaf
  extracted, ``signoff sim signoff/lioq.toml enable --corner tt,slow,fast``).
  The enable bench checks at each of its
  points that the pull-down lies between 5 and 20 kohm. The shutdown bench
  takes the input current with EN low both with VOUT free and with VOUT held
  at 1.2 V through 1 kohm, and the table gives the higher.

Trim code after a wake
  The divider's latches run from VIN and keep their code while EN is low, but
  the TRIM pins are in the 1.2 V domain, which is down with VOUT, so they read
  0000. As VOUT comes up the latches take code 0 from the pins, and the output
  comes up untrimmed (see Untrimmed output error). It moves to the trimmed
  code once the 1.2 V domain writes that code to the pins again, so the domain
  must restore the code after every wake, not only after the first power-up.

Simulation
  In ngspice, a supply ramp of several milliseconds or more can stop with
  "Timestep too small" where the hold lets go (VIN near 1.42 V), when it is
  integrated with the second-order gear method. Backward Euler
  (``option maxord=1``) runs through it. The project's own ramp bench does
  this for ramps longer than 10 ms.

Output above the input
----------------------

Lioq has no device that blocks current from VOUT back into VIN. MP and MSP
sit in an n-well tied to VIN, so once VOUT is above VIN their junctions on the
VOUT side are forward biased into the well. If their gates are near VIN or
below, their channels conduct backwards as well, with VOUT acting as the
source. No source may hold VOUT above VIN. Where the 1.2 V domain can be held
up from elsewhere while VIN is down, for example by a second regulator, a
backup cell or a tester, the integrator must add a blocking device in that
path.

The backfeed bench (``benches/backfeed.sp``) holds VOUT at 1.2 V through
1 ohm with EN tied to VSS through 10 kohm. VIN is first held at 0 V through
1 ohm, then left floating with 1 nF and 1 Mohm to VSS. Each case is a 2 s
transient from rest, and its figure is the mean over the last half second,
printed only if it agrees with the half second before within 1 %. The figures
below are from the backfeed rows of the clean-clone run of commit d987ccc at
tt and fast, every leaf extracted and the nets between them loaded with the
drawn top's wiring. The slow corner was not run,
and neither was EN tied to VIN, which would bring EN up with a floating VIN.

.. list-table::
   :header-rows: 1

   * - VIN
     - Figure
     - tt
     - fast
   * - Held at 0 V
     - current from VOUT into VIN
     - 37.1 mA
     - 39.4 mA
   * - Floating
     - VIN
     - 0.937 V
     - 1.049 V
   * - Floating
     - current supplied by the source on VOUT
     - 39.9 uA
     - 79.3 uA

With VIN held at 0 V, V1 and V2 are kicked up through the Miller capacitors
as VOUT rises and then bleed off to VIN within about a second. MSP and MP then
see about 1.13 V from VOUT to their gates. At tt, with MSP at 80u and MP at
700u, 32.4 mA of the 36.8 mA then read flowed in the two channels and 4.4 mA in
the junctions (28.9 and 2.6 mA in MP, 3.5 and 1.8 mA in MSP), from the PSP
operating-point currents saved in a copy of the tt deck of commit c946a4d. Before the gates have bled off the current is lower. A
first version of the bench, which stopped 400 us after VOUT came up, read
28.7 mA at tt, so a short test does not show the worst case.

With VIN floating, VIN rises until the reverse current into it meets its load.
The hold keeps V1 and V2 at VIN, so MP and MSP carry only subthreshold current
(0.94 uA at tt) and the junctions almost none. Most of the current from the
source flows in the enable cell's VOUT pull-down, whose switch the off line
turns on at VIN's level. With the switch at 20u/1u the source supplied 94.2 uA
at tt (the run of commit b04dbe5), with 0.97 V across the 10 kohm; the 6u/1u
switch, which lets the off line follow a rising VIN sooner, has little drive
at VIN's 0.94 V and leaves less than half that current. The divider's 1.2 Mohm takes another
1 uA.

Error model
-----------

The error model predicts VOUT from the blocks' own runs at one corner:

.. code-block:: text

    VOUT(code, T, VIN) = (VREF + Vos(T, VIN)) / beta(code, T)

beta(code, T) is the divider's ratio V(VFB)/V(VSNS), from a DC sweep of the
divider alone at every code and at -20, 27 and 85 C. Vos(T, VIN) is the error
amplifier's input offset with its bias generator, the second stage, the power
stage and the overshoot network as its load, carrying 1 mA, at the three
temperatures and at 1.6 and 3.3 V. At 1 mA the loop is three-stage, so the
load stages must be real. The random terms come from the same block runs with
the kit's mismatch and fixed seeds. A draw's offset deviation from nominal is
d(T, VIN) = r k(T, VIN) + e(T, VIN). The term r is Gaussian with the rms
deviation of twenty samples of the amplifier's loop at 27 C and 3.3 V, where
the trim reads. Four of those samples are also run at every temperature and
supply, and k is the least-squares slope of their deviation at each point on
their own deviation at 27 C and 3.3 V, so k is 1 there. The term e is Gaussian
with the covariance of what the slope leaves in those four samples, and is 0 at
27 C and 3.3 V. The divider's term comes from twenty dividers, and the noise
from ``.noise`` of the amplifier's loop and of the divider at its tap, times
the noise gain 1 / beta. No parameter is fitted
to the whole regulator's output. The model bench (``lioq/model_bench.py``) then
runs the whole regulator through the production trim and compares the two at
the code that the transistors' readings picked, at the two readings, at the
trimmed code over 1.6 and 3.3 V and -20, 27 and 85 C, and at codes -8 and +7 at
the temperature and supply extremes.

The figures are from the model bench in the clean-clone run of commit
d987ccc. All but the transistors' code are model figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst model against transistors
     - Trim code, transistors and model
     - Trimmed error, 1,000 draws
     - Untrimmed error, 1,000 draws
     - Offset at 27 C, 3.3 V, and its random sigma
     - Output noise
   * - tt
     - 1.6 uV
     - 0, 0
     - 0.308 %
     - 1.26 %
     - 0.20 mV, 1.50 mV
     - 90.1 uVrms
   * - slow
     - 5.5 uV
     - 0, 0
     - 0.316 %
     - 1.28 %
     - 0.14 mV, 1.51 mV
     - 92.7 uVrms
   * - fast
     - 1.4 uV
     - 0, 0
     - 0.348 %
     - 1.25 %
     - 0.28 mV, 1.48 mV
     - 92.1 uVrms

The model and the transistors agree within 5.5 uV over the 15 points at every
corner, far inside the 5 mV of the specification. That close agreement is
expected rather than lucky: the amplifier's block run is the regulator's own
loop with an ideal divider in the divider's place, so what the comparison tests
is that the divider's runs and the superposition of the two terms hold at every
code, temperature and supply. A divider ratio 1 % wrong would show as 12 mV,
because the model is judged at the transistors' code.

The model's untrimmed spread over 1,000 draws, 1.25 to 1.28 %, lies above the
worst of the trim bench's 60 transistor samples, 0.95 %, as the tail of 1,000
draws should. The amplifier's random offset in the draws, 1.48 to 1.51 mV rms
at the input at 27 C and 3.3 V (0.30 % at the output), comes from twenty
samples of the amplifier's loop, with the divider's spread (0.10 %), the
systematic offset and its drift over supply and temperature beside it. Those
twenty samples are a new draw since the extraction moved XMcp to the head of
error_amp's devices, and the run of commit c946a4d read 2.06 to 2.08 mV. The
trimmed error over the draws, 0.31 to 0.35 %, is half a step of quantisation
plus the random drift over supply and temperature, and it meets the 0.8 %
stretch goal. The transistors' 60 samples gave at most 0.272 %.

The model's output noise, 90.1 to 92.7 uVrms, matches the regulator's
``.noise`` run, 90.0 to 92.4 uVrms. The three largest contributors are the
error amplifier (59 to 71 % of the noise power), the divider at its tap (27 to
39 %) and the reference's 20 kohm source (about 2 %). The larger input pair
took the amplifier's flicker noise down by half.

Known limits
------------

- The 4-bit trim spans -4.0 % to +3.5 % of 1.2 V in 0.5 % steps, not
  +/-4 %. The worst untrimmed error of the 60 transistor samples, 0.95 %, and
  of the model's 1,000 draws, 1.28 %, lie inside it.
- Through a 10 us VIN ramp from 0 V with EN low, VOUT reaches 0.0733 V at tt
  (0.0779 V at slow, 0.0643 V at fast), under the project's bound of 0.09 V. Below about 0.7 V of VIN no device conducts well,
  and MP leaks into VOUT until the on line's four-finger clamp and the hold
  take V2 up. At a scratch corner with a slow NMOS and a fast PMOS the peak was
  0.0813 V on the netlist before the drawn clamp. Ramps faster than 10 us from
  0 V were not simulated.
- The line transient's peak at slow and no load, 1.3173 V, is 2.7 mV under the
  project's bound of 1.32 V.
  Rises faster than 1.3 V/us were not simulated.
- With ff MOS and wcs rhigh, a corner outside the sign-off's, the output after
  a short goes with no capacitor peaked at 1.327 V before MSP was widened (see
  Current limit); that corner was not run again.
- The load step's worst crossing of the supply and temperature ends is the slow
  MOS hot at 1.6 V (236.2 mV against 250 mV). The corners of the sign-off run
  the slow MOS only cold, so the rows at the crossings hold it.
- The solver stopped on some sizes of the enable cell's XCon with 'Timestep
  too small' while the cell switched, and the regulation bench needed a finer
  step bound at slow (see the notes on the off-state ramp and on time steps).
  The stops examined ran through without KLU (the enable bench) or with a
  finer step (the regulation bench), so they are taken for the solver's.
- The no-load current is specified at 3.3 V and 27 C. At 85 C it reaches
  about 3.9 uA at tt and 5.6 uA at the fast corner.

The figures of this list are from the clean-clone run of commit d987ccc, the
no-load current at 85 C at tt from the run of commit 98d1341.

Drawn cells
-----------

The macro is assembled by ``layout/lioq_ldo.tcl`` from the nine drawn leaves.
It measures 222 um by 262 um (58,164 um2), and its LEF
(``build/layout/lioq_ldo.lef``, written by Magic) gives the pins below. The
origin is the lower-left corner. VIN, VOUT and VSS are on TopMetal2, and the
signal pins end on the east edge. The figures in this section are from ``make
layout`` on the drawn macro: the script's geometry for the power paths, and
Magic's extraction of the top cell (capacitance only) for the wiring.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction, use
     - Layer
     - Rectangle (um)
   * - VIN
     - inout, power
     - TopMetal2
     - 0.0, 48.5 to 15.0, 87.25
   * - VOUT
     - output, power
     - TopMetal2
     - 17.5, 43.5 to 39.0, 71.05
   * - VSS
     - inout, ground
     - TopMetal2
     - 0.0, 1.0 to 15.0, 37.0
   * - VSNS
     - input
     - Metal2
     - 209.1, 159.96 to 222.0, 160.24
   * - TRIM0
     - input
     - Metal3
     - 194.2, 151.96 to 222.0, 152.24
   * - TRIM1
     - input
     - Metal3
     - 194.2, 140.96 to 222.0, 141.24
   * - TRIM2
     - input
     - Metal3
     - 194.2, 129.96 to 222.0, 130.24
   * - TRIM3
     - input
     - Metal3
     - 194.2, 118.96 to 222.0, 119.24
   * - VREF
     - input
     - Metal3
     - 140.6, 106.86 to 222.0, 107.14
   * - EN
     - input
     - Metal4
     - 122.0, 108.45 to 222.0, 108.75
   * - PG
     - output, signal
     - Metal3
     - 114.6, 260.85 to 222.0, 261.15

.. figure:: plots/lioq_ldo_layout.png

   lioq_ldo: power_stage at the west edge under the VIN and VOUT pins,
   second_stage and error_amp east of it, overshoot along the south edge with
   current_limit in the free part of its outline,
   enable and bias_gen in the north-west corner, the divider in the north-east
   corner.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Budget
   * - Resistance from the VIN pin to MP's sources
     - 0.1248 ohm (4.37 mV at the limit's 35 mA); the pin is power_stage's own
       TopMetal2 bar
     - 0.5 ohm
   * - Resistance from MP's drains to the VOUT pin
     - 0.1403 ohm (4.91 mV at 35 mA), with 33 TopVia2 cuts from the pin onto
       power_stage's VOUT strap
     - 0.5 ohm
   * - Current density at the limit's 35 mA
     - densest piece, power_stage's stripes, at 91 % of the kit's rule, which
       is given at 105 C and so holds at 85 C
     - 100 %
   * - Wiring on V1, V2, HOLD and ON between the blocks
     - 15.8, 5.8, 6.1 and 16.7 fF
     -
   * - PMOS bias lines to VSS (VBP, VBPC, VBPS)
     - 1.43, 0.88 and 0.97 fF, against 48.9, 21.5 and 2.3 fF to VIN
     -
   * - NMOS bias lines to VIN (VBN, VBNC)
     - 0.17 and 0.24 fF
     -
   * - Coupling into VFB and VREF from V2, VIN and VOUT
     - at most 0.78 fF
     - 5 fF each

Every leaf is drawn by its own Magic script on the kit's device generators, and
the regulator's rows simulate them from their extracted netlists (capacitance
only) with the drawn top's wiring. Each drawn cell has its own sign-off with
DRC in the kit's KLayout deck, LVS, extraction and one row on the cell alone.
Every cell's own sign-off passed in the clean-clone ``.ci/run`` of commit
d987ccc, and the sizes, power_stage's path resistances and the own-row figures
below are the ones that run printed. error_amp's gain also has a stretch row
(at least 60 dB), which the extracted cell misses at tt and fast.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Matching and checks in the script
     - Own row, tt / slow / fast
   * - second_stage
     - 55.6 x 76.6 um, 4,259 um2
     - mirror common-centroid with dummies, centroids checked; half of the
       Miller capacitor behind XRz (rhigh 1u by 5u) drawn above its column
     - wake-up threshold 271.1 / 317.2 / 271.4 uA
   * - error_amp
     - 106.9 x 47.6 um, 5,088 um2
     - static sinks as a cross-quad, input pair a b b a over b a a b, loads and
       cascodes a b b a,
       dummies at both ends of every row, centroids checked
     - DC gain 59.1 / 67.8 / 53.4 dB
   * - power_stage
     - 46.48 x 38.75 um, 1,801 um2
     - MP in two rows of 33 fingers fed from both sides, MSP's six a row at the
       end that faces error_amp; VIN and VOUT paths counted to 0.125 and 0.117 ohm
       inside the cell, at most 91 % of the current rule at 35 mA; the V2 clamp
       XMC2, four fingers on the on line, below the V2 spine; the replica of MP
       and the V2 lift and kick at the V2 spine, the replica of MSP and the V1
       lift at the V1 spine
     - MP's drop at 10 mA, V2 at 0.15 V: 0.074 / 0.231 / 0.067 V
   * - overshoot
     - 215.21 x 38.48 um, 8,281 um2
     - pull-down split around its diode, the comparator's mirror around its
       diode, centroids checked; the supply-fall follower under the V1 pin,
       its node clamped to VIN from the on line while EN is low
     - pull-down rest current 325.4 / 315.4 / 326.7 nA
   * - feedback_divider
     - 99.5 x 150.06 um, 14,931 um2
     - string pieces above and below the taps interleaved on one centroid with
       a dummy at each end, checked; tap segments in order with their own heads
     - largest trim-step deviation from 6 mV: 0.0073 / 0.044 / 0.071 mV
   * - bias_gen
     - 105 x 119.83 um, 12,582 um2
     - unit sources and unit sinks interdigitated between dummies, the five long
       resistors in straight segments interleaved in one array, the start-up
       stack in thirty pieces
     - unit current after a supply ramp 100.14 / 57.21 / 205.37 nA
   * - enable
     - 44 x 32 um, 1,408 um2
     - pull-up and pull-down chains of 25u and 30u pieces as strips on shared
       poly, the pull-up one chain with its VIN end shorted while off
     - current with EN high, the higher of 1.6 and 3.3 V: 25.1 / 28.6 / 21.7 nA
   * - current_limit
     - 19.88 x 13.33 um, 265 um2
     - the two rhigh in a column on the west edge, the NMOS and PMOS rows under
       the 0.2 pF kick capacitor, whose bottom plate is VOUT
     - output current at which the lifts carry 10 uA, VOUT at VSS: 15.78 /
       12.78 / 21.26 mA
   * - power_good
     - 12.2 x 115.55 um, 1,410 um2
     - short rows of ringed units stacked up a 12.2 um channel, spines that share
       an x where their nets lie apart; the input pair side by side in a well of
       its own on the tail, the mirror under it
     - rising threshold over 20 samples 1.0948 to 1.1293 V at the three corners
       (the other rows in the section power_good)

The sections below give each drawn cell's layout, its own sign-off and its
planted fault. The pictures are drawn from the built GDS by ``make plots``.

Macro wiring
~~~~~~~~~~~~

The script counts both power paths from its own geometry with
``layout/path_resistance.tcl``, carrying on power_stage's own count (see
power_stage): 0.1248 ohm from the VIN pin, which is power_stage's TopMetal2
bar, to MP's sources, and 0.1403 ohm from MP's drains through 33 TopVia2 cuts
to the VOUT pin, at most 91 % of the kit's current rule at the limit's 35 mA.
It also extracts the top cell (capacitance only) and ``layout/top_wiring.py``
prints the capacitance of every net between the blocks and of each bias line to
the opposite rail, and writes ``build/layout/top_wiring.spice``. That file is
committed as ``cells/top_wiring.spice``, which the schematic top and the loop
bench include, so every row of ``signoff/lioq.toml`` sees the drawn top's
wiring beside the extracted leaves; a test checks that the committed copy is
the generated one.

.. list-table::
   :header-rows: 1

   * - net
     - top wiring, fF
     - to VIN
     - to VSS
     - to VOUT
   * - V1
     - 15.77
     - 2.62
     - 6.00
     - 5.59
   * - V2
     - 5.78
     - 2.65
     - 2.03
     - 0.65
   * - HOLD
     - 6.05
     - 4.20
     - 1.06
     - 0.05
   * - VFB
     - 3.21
     - 0.42
     - 1.96
     - 0.00
   * - VBP
     - 52.34
     - 48.99
     - 1.46
     - 0.31
   * - VBPC
     - 23.13
     - 21.45
     - 0.88
     - 0.05
   * - VBPS
     - 3.62
     - 2.25
     - 0.97
     - 0.06
   * - VBN
     - 13.62
     - 0.17
     - 12.68
     - 0.23
   * - VBNC
     - 21.67
     - 0.24
     - 20.54
     - 0.05
   * - VREF
     - 24.65
     - 0.78
     - 22.51
     - 0.16
   * - ISP
     - 22.75
     - 0.17
     - 0.52
     - 1.83
   * - IMP
     - 23.75
     - 0.18
     - 0.49
     - 1.92
   * - LIFT
     - 15.90
     - 0.29
     - 1.06
     - 3.32
   * - KICK
     - 16.85
     - 0.22
     - 1.73
     - 3.10

The rest of each total is coupling to other nets between the blocks, the
largest being between the current limit's four lines, which run side by side
(KICK to IMP 10.69 fF, ISP to IMP 10.30 fF), VFB to VREF (0.60 fF) and V1 to
VBP (0.44 fF). Coupling into VFB and VREF from V2, VIN and VOUT is at most 0.78
fF, under the 5 fF that the plan allows, and the script stops if it is not. The
figures are from ``make layout`` on the drawn macro (Magic's extraction of the
top cell, capacitance only; wiring inside a leaf is in that leaf's own
extraction).

The macro's own sign-off, ``signoff run signoff/lioq_ldo.toml``, runs DRC, LVS,
extraction and the LEF check on the top cell, and the load step and the no-load
current on the extracted macro, whose benches (``benches/macro/``) include no
schematic top. Its planted slip, ``tests/faults/macro_vfb_via_on_vref.patch``,
puts the via of VFB on the VREF pin line. The fault redraws the top alone from
the leaves already built (``make top``), without the step that writes the
wiring include, and the macro's LVS catches it. The wiring extraction of the
drawn top (``layout/top_wiring.py``) keeps its own check as a guard on its
input: it stops ``make layout`` wherever two of the macro's nets are one.

second_stage
~~~~~~~~~~~~

``second_stage`` is drawn by ``layout/second_stage.tcl``, a Magic script that
places the kit's device generators and wires them (``make layout`` builds
``build/layout/second_stage.gds``). The cell is 55.6 um by 76.6 um (4,259 um2),
and the Miller capacitor, four 26 um by 26 um cap_cmim units, takes two thirds
of it. The NMOS mirror is common-centroid with dummies in the order dummy, XMo,
XMd, XMo, dummy, and the script stops with an error if the centroids of XMo and
XMd do not coincide. XMc shares the ntap ring of XMs. The east column of the
Miller capacitor (XCm1, XCm2) joins V2 directly, and the west column (XCm3,
XCm4) joins it through XRz, a 1u by 5u rhigh drawn above that column.

.. figure:: plots/second_stage_layout.png

   second_stage: the PMOS source along the top, the NMOS mirror and the copy
   below it, and the Miller capacitor's four units under them.

The picture is drawn by ``make plots`` from the built GDS. The block has its
own sign-off, ``signoff run signoff/second_stage.toml``, which ended in SIGNOFF
PASS: no DRC violation in the kit's KLayout deck, an LVS match of 10 devices
and 6 ports, 142.3 fF of extracted wiring capacitance, and the planted fault
(V2 shorted to the capacitor's bottom plate) caught by LVS. Its one row is the
wake-up threshold, the MSP current at which MP carries a tenth of it, with VOUT
held at 1.2 V and the stage biased from an ideal 100 nA unit current. The
figures are from the extracted cell.

.. list-table::
   :header-rows: 1

   * - corner
     - I_th
     - V2 at I_th
   * - tt, 3.3 V, 27 C
     - 271.1 uA
     - 2.83 V
   * - slow, 1.6 V, -20 C
     - 317.2 uA
     - 0.96 V
   * - fast, 3.3 V, 85 C
     - 271.4 uA
     - 2.96 V

The currents are from the clean-clone run of commit d987ccc, with MSP and the
copy XMc both widened by half, and the V2 levels from the run before it, which
were not read again. The row is bounded to 100 uA to 1 mA at every corner. The regulator's benches
now simulate the extracted cell. At tt, 10 mA, 100 pF and 3.3 V the loop bench
(``signoff sim signoff/lioq.toml loop``) gave a phase margin of 83.1 deg and an
all-loop margin of 65.3 deg on it, against 83.1 deg and 65.5 deg on the
schematic.

error_amp
~~~~~~~~~

``error_amp`` is drawn by ``layout/error_amp.tcl`` in the same way. The cell is
106.9 um by 47.6 um (5,088 um2), and Cc (one 35.3 um by 29 um cap_cmim, 1.54
pF) and Cm1 (12.5 um by 11.9 um, 0.22 pF) take a quarter of it. Each matched
group is one to three rows of generator units in its own guard ring, with a
dummy at both ends of every row. The static sinks are a cross-quad, the input
pair stands in two rows in the orders a b b a and b a a b, the dynamic sinks
and their copy mirror lie in three rows that are point-symmetric about the
diode XMnd, and the cascodes, the PMOS loads and the tail mirror are in the
order a b b a. The script stops with an error if the centroids of a group's
devices do not coincide. The layout's lessons are in
``doc/notes/error-amp-layout.md``.

.. figure:: plots/error_amp_layout.png

   error_amp: the matched groups in their guard rings, Cm1 and Cc at the east
   end.

Its own sign-off, ``signoff run signoff/error_amp.toml``, ended in SIGNOFF PASS
in the clean-clone ``.ci/run`` of commit d987ccc: no DRC violation in the kit's
KLayout deck and an LVS match of 19 devices and 10 ports. Its row is the
open-loop DC gain from VREF to V1 with V1 on the MSP gate, VOUT held at 1.2 V, MSP at 1.1 uA and the bias from ideal 100 nA
unit currents. It is bounded at 50 dB from the plan's systematic-error budget,
and a stretch row keeps the first target of 60 dB, which the extracted cell
misses at tt and fast, because the plain PMOS mirror's output conductance sets
the gain (``doc/notes/error-amp-gain.md``). With MSP and the copy XMcp widened
by half the cell reads 59.1 and 53.4 dB there, against 60.1 and 54.5 dB before;
the cause of that 1 dB was not traced.

.. list-table::
   :header-rows: 1

   * - corner
     - DC gain, extracted
   * - tt, 3.3 V, 27 C
     - 59.1 dB
   * - slow, 1.6 V, -20 C
     - 67.8 dB
   * - fast, 3.3 V, 85 C
     - 53.4 dB

Once power_stage, overshoot and feedback_divider were drawn, the ring at slow,
no load, 0 pF and 3.3 V read 25.9 % against the row's 25 % (``signoff sim
signoff/lioq.toml loop --corner slow --at cload=0 --at iload=0 --at vdd=3.3``).
Most of the rise came with the drawn power stage, whose extraction puts 189 fF
between VIN and VOUT where the schematic carried a 50 fF estimate. A larger Cm1
damps the ring but couples more of a rising VIN into VOUT: at 13 um and 13.5 um
the ring read 24.6 % and 23.3 %, and the line transient's peak at slow 1.324 V
and 1.329 V against its row's 1.32 V, where 12.5 um gives 1.319 V. No size
meets both rows, so Cm1 stays at 12.5 um, and a 31 fF capacitor from V1 to VIN
in power_stage (XCv1) damps the ring instead: 24.3 % at the same point, with
the line transient's peak at 1.318 V and the undershoot at slow 238.9 mV. XCv1
cost about 12 mV of undershoot, and it left again when half of the Miller
capacitor went behind XRz in second_stage, which damps the same ring: 20.5 % at
worst over the loop bench at slow (``doc/notes/loop-damping.md``, its last
part). With MSP widened by half, Cm1 went to 12.5 um by 11.9 um, which keeps
the line transient's peak at slow at 1.3173 V and the ring at most 20.24 %
(``doc/notes/load-step-hot.md``).

power_stage
~~~~~~~~~~~

``power_stage`` is drawn by ``layout/power_stage.tcl`` from the kit's hv PMOS
generator. The cell is 46.48 um by 38.75 um (1,801 um2, the area that LVS
printed). MP and MSP stand in two rows of 10u/0.4u fingers, 33 of MP and 6 of
MSP in each row, with MSP at the east end facing error_amp. Every source and
drain stripe carries a 0.48 um Metal2 line over its whole finger. In the upper
row the sources rise to a VIN strap above it and the drains fall to the VOUT
strap between the rows, and the lower row does the same the other way round, so
each row is fed from both sides. A strap is a stack of plates from Metal2 to
TopMetal1 over one box, with full via arrays between them. The hold pull-ups
sit at the ends of the upper row, XMH2 beside the V2 spine at the west end and
XMH1 beside the V1 spine at the east end, so V1 and V2 stay short and only the
hold line comes from bias_gen. One ntap ring runs round the cell. VIN arrives
on a 12 um TopMetal2 bar along the west edge, which is the macro's edge, and
VOUT on the TopMetal1 strap under that bar, so the macro must reach VOUT on
TopMetal1 from the west. The V2 clamp XMC2, gated by ON, is the mirror image of
XMH2 in the lower row, with ON on Metal1 along the bottom of that row and out
at the east edge. The east edge stays where XCv1, a 31 fF capacitor from V1 to
VIN, once ended, so the macro's floorplan holds.

The extraction is capacitance only, so the script counts both power paths from
the geometry it draws with ``layout/path_resistance.tcl``. Each path is a list
of metal pieces and via arrays, summed level by level with the typical sheet
and cut resistances of the SG13G2 Process Specification (sections 2.13 and
2.14), and every piece is judged at 10 mA against the current rule of section
2.15 of the same document. The script stops with an error and writes no GDS if
either path is over 0.25 ohm, which is the cell's share of the 0.5 ohm budget,
or if any piece is over the rule. ``make layout`` printed these figures (script
geometry, not extraction):

.. list-table::
   :header-rows: 1

   * - path
     - cuts, Via1 / Via2 to Via4 each / TopVia1 / TopVia2
     - resistance
     - densest piece
   * - VIN pin to MP's sources
     - 1,008 / 1,340 / 380 / 24
     - 0.1250 ohm (1.25 mV)
     - Metal2 stripes, 25 % of the rule
   * - MP's drains to VOUT pin
     - 960 / 804 / 228 / none
     - 0.1163 ohm (1.16 mV)
     - Metal2 stripes, 26 % of the rule

The cuts are the largest share. With the kit's highest cut resistances the same
paths would give about 0.21 ohm and 0.18 ohm. The cut counts were compared once
with the written GDS in KLayout, and ``tests/test_path_resistance.py`` checks
the count and the sum on a path with a known number of cuts at each level. The
piece-by-piece table and the simplifications are in
``doc/notes/power-stage-layout.md``.

.. figure:: plots/power_stage_layout.png

   power_stage: MP and MSP in two rows, VIN on TopMetal2 and VOUT on TopMetal1
   at the west edge.

The cell's sign-off, ``signoff run signoff/power_stage.toml``, passes DRC, LVS
and extraction. The extraction gives 358.6 fF of wiring with MSP's six fingers a
row (327 fF with four, 317 fF before the V2 clamp), most of it between VIN and VOUT (189 fF, mainly between the interleaved
stripes) and between V2 and VIN (64 fF), and the schematic's 50 fF estimate on
VOUT is gone. The planted fault
(``tests/faults/power_stage_lower_gates_open.patch``, which leaves the lower
row's gate lines off both spines) is caught by LVS. The cell's one row is MP's
source-drain drop at 10 mA with V2 at 0.15 V, and V1 and HOLD at VIN so that
MSP and the pull-ups are off. It is bounded at 0.35 V, the drop MP was sized
for. The figures are from the extracted cell.

.. list-table::
   :header-rows: 1

   * - corner
     - drop
   * - tt, 3.3 V, 27 C
     - 0.0742 V
   * - slow, 1.6 V, -20 C
     - 0.2309 V
   * - fast, 3.3 V, 85 C
     - 0.0671 V

overshoot
~~~~~~~~~

``overshoot`` is drawn by ``layout/overshoot.tcl``. The cell is 215.21 um by
38.48 um (8,281 um2, the area figure of its sign-off). The eight rhigh pieces
of the 5 Mohm gate resistor form one array along the bottom edge, each 212 um
piece running the length of the cell at a 0.98 um pitch. They are joined at
alternate ends, so both ends of the string (npg and nbd) come out at the left.
The transistors stand in three rows above the left end of the array, and Cr
(one 36 um by 36 um cap_cmim, about 2 pF) sits to their right over the middle
of the array. The array uses only poly and Metal1 there, so the capacitor costs
no height. Every transistor is a generator device in its own guard ring. The
pull-down XMpd is two devices of five 1u/4u fingers, one on each side of its
bias diode XMbd, and the comparator's mirror device XMcm is two devices of two
fingers around its diode XMcd, all in one orientation. The script stops with an
error if the centroid of either split device is more than 1 nm from its diode.
The supply-fall follower (XCs, 0.12 pF from VIN, its common-gate device XMsp,
the copy XMk and the follower XMq, with XCc holding its node at VIN on a ramp)
sits with XMk and XMq under the V1 pin, so V1 gets no wire of its own and 1.84
fF more capacitance (an AC run of the extracted cell alone at slow, against the
cell before). Since MSP was widened by half, the discharge comparator's copy
XMcs is 1.5u and the follower's copy XMk 0.75u, so both keep their ratios to
MSP. Magic writes rhigh without nSD and EXTBlock, and the kit's DRC
deck and LVS then see no resistor at all, so ``make layout`` runs
``layout/rhigh_marks.py`` on the GDS to add both layers over every rhigh body.

.. figure:: plots/overshoot_layout.png

   overshoot: the 5 Mohm gate resistor along the bottom, the 2 pF coupling
   capacitor over it and the transistors at the left.

The cell's sign-off is ``signoff run signoff/overshoot.toml``. Its one row is
the pull-down's rest current into VOUT held at 1.2 V, with the discharge off,
V1 where MSP carries its no-load 1.1 uA and VBP from an ideal 100 nA unit PMOS,
bounded at 100 to 1000 nA. The design aims at about 330 nA, and the upper bound
keeps it well inside the 4 uA no-load budget. The figures are from that run on
the extracted cell. The extraction puts 36 fF from npg to VSS, where the
schematic used to estimate 5 fF.

.. list-table::
   :header-rows: 1

   * - corner
     - current into VOUT
     - npg
     - ndis
   * - tt, 3.3 V, 27 C
     - 325.4 nA
     - 0.577 V
     - 12 mV
   * - slow, 1.6 V, -20 C
     - 315.4 nA
     - 0.667 V
     - 21 mV
   * - fast, 3.3 V, 85 C
     - 326.7 nA
     - 0.467 V
     - 12 mV

The cell's planted fault sits in the regulator's configuration.
``tests/faults/overshoot_pulldown_short.patch`` draws XMpd at 0.4u for 4u in
the layout script and the schematic together, so LVS still matches, and the
fault rebuilds that cell's layout and netlist with ``make cell-extracted
CELL=overshoot``. A circuit fault in the schematic alone would no longer reach
the benches, which now simulate the extracted cell. The no-load current row
catches it (10.88 uA at tt against 4 uA in the quiescent bench on the patched
copy). The patched cell fails DRC (0.4 um is under the 0.45 um that Gat.a3
allows for the thick-oxide NMOS), but the fault is aimed at the regulator's row
and not at the cell's sign-off. The regulator's figures with the cell drawn and
the layout's lessons are in ``doc/notes/overshoot-layout.md``.

feedback_divider
~~~~~~~~~~~~~~~~

``feedback_divider`` is drawn by ``layout/feedback_divider.tcl``. The cell is
99.5 um by 150.06 um (14,931 um2). The 1.2 Mohm string fills the upper part as
one row of twenty 2 um wide rhigh pieces at a 3 um pitch. The ten pieces above
the taps (95.77 um) and the eight below (85.14 um) share the row in the order T
B T B T B T B T T B T B T B T B T, with a dummy of the upper length at each end
strapped to the VSS ring. Each group is symmetric about the row's centre, and
the script stops with an error if the two centroids are more than 1 nm apart
(both lie at (25.5, 94.3) um). The fifteen tap segments stand in order in a row
below the string at a 3.2 um pitch, and under them the tap tree steps down in
four rows of switches to VFB on the bottom edge. The four level shifters sit to
the right of the tree, one beside each row of switches with its preset
capacitor, and the two speed-up capacitors to the right of the string. Each
piece is one generator instance with its own two heads, as in the schematic, so
the kit's model counts the heads the same way before and after layout, and the
extracted netlist holds the 36 rhigh instances at exactly the schematic's
lengths. ``make layout`` runs ``layout/rhigh_marks.py`` on this GDS too.
XRT9, the first column, is drawn as two pieces, 71.38 um over 24.28 um, and
power-good's sense point PGS is the strap between their heads. It leaves on
Metal4 across the dummy and the ring to a pin on the west edge, where power_good
stands in the macro, and carries 1.28 fF on the extracted cell. The two lengths
give up the 0.113 um that the second pair of heads is worth, so the string's
total and every tap fraction are those of the single piece at tt.

.. figure:: plots/feedback_divider_layout.png

   feedback_divider: the string at the top, the tap segments below it, the tap
   tree at the bottom left and the level shifters at the bottom right.

The cell's sign-off, ``signoff run signoff/feedback_divider.toml`` with XRT9
split, matched 94 devices and 10 ports in LVS and gave 713.9 fF of wiring
capacitance. Its one row is the
largest deviation of any trim step from 6.000 mV, with VOUT = VREF /
(V(VFB)/V(VSNS)) at each of the 16 codes at -20, 27 and 85 C and VSNS and VOUT
at 1.2 V. It is bounded at 0.3 mV, the bound of the regulator's model_trim_step
row. The extracted column is from that run, and the schematic column from
``signoff sim signoff/feedback_divider.toml steps --schematic`` at each corner.

.. list-table::
   :header-rows: 1

   * - corner
     - step deviation, extracted
     - step deviation, schematic
   * - tt, 3.3 V, 27 C
     - 0.0072731 mV
     - 0.0072739 mV
   * - slow, 1.6 V, -20 C
     - 0.043982 mV
     - 0.043981 mV
   * - fast, 3.3 V, 85 C
     - 0.070991 mV
     - 0.070992 mV

The planted fault ``tests/faults/divider_segment_short.patch`` draws XRSP3 at
3.03 um for 3.33 um in the layout script and the schematic together and
rebuilds the cell's layout and netlist (``make cell-extracted
CELL=feedback_divider``, or ``make cell CELL=feedback_divider`` in the cell's
own sign-off), so the extracted divider that the benches simulate carries the
slip. LVS still matches, because the kit's LVS does not compare resistor
bodies. It is the fault of both the cell's trim_step row and the regulator's
model_trim_step row. Applied by hand to a copy with the layout rebuilt, it read
0.5214 mV at tt in ``model_steps``, and the cell's sign-off run of the landed
script catches it. The layout's lessons, among them a Magic crash while writing
the GDS and a regulation stall at slow caused by coupling between the level
shifters' tracks, are in ``doc/notes/feedback-divider-layout.md``.

bias_gen
~~~~~~~~

``bias_gen`` is drawn by ``layout/bias_gen.tcl``. The cell is 105 um by 119.83
um (12,582 um2). Its 99 transistors are one-finger generator units in four rows
of ringed groups, wired on Metal2 and Metal3 tracks in the channels between the
rows and Metal4 spines across them. The unit sources and the unit sinks are
interdigitated between dummies. The five long resistors are straight rhigh
segments whose lengths allow for the heads, interleaved in one array, the
start-up stack is thirty 0.3u/100u pieces in one n-well, and the nine MIM
capacitors lie over the stack. The signal pins are Metal2 stubs on the bottom
edge and the rails are Metal1 along the bottom and top edges. Its own sign-off,
``signoff run signoff/bias_gen.toml``, bounds the unit current after a supply
ramp at 40 to 250 nA (100.14 nA at tt, 57.21 nA at slow and 205.37 nA at fast,
extracted). The planted fault
``tests/faults/injection_switch_wrong_line.patch`` gates XMI2S by OFF in the
layout script and the schematic together and rebuilds the cell with ``make
cell-extracted CELL=bias_gen``. The floorplan, the segment lengths and the fix
that let the regulator's start-up converge on the extracted cell are in
``doc/notes/bias-gen-layout.md``.

enable
~~~~~~

``enable`` is drawn by ``layout/enable.tcl``. The cell is 44 um by 32 um (1,408
um2). Nearly all of it is long channel: the pull-up is one chain of 25
0.15u/30u pieces, 16 of which XMsw shorts while off, a 0.15u/30u keeper XMcr
holds XCs's free plate at VIN while on, and the EN pull-down is a chain of
0.15u/25u pieces, because the kit's DRC refuses a gate that is not a rectangle.
The pieces are painted as strips of active on shared poly sheets at a pitch of
0.51 um, and the small devices, the VOUT resistor and the five MIM capacitors
come from the kit's generators, the capacitors over the devices. XCon (0.36 pF
from ON to VSS) fills the space above XCoff; its size was chosen among those
that let the enable benches run through at all six of their points, because
half of the sizes tried stopped KLU with 'Timestep too small'
(``doc/notes/off-state-ramp.md``). Its own sign-off, ``signoff run
signoff/enable.toml``, holds the current with EN high at 3.8 to 28.6 nA against
50 nA (worst at slow and 3.3 V, extracted). The chains stopped ngspice with
'Timestep too small' at the switching edges of the enable bench with its 25 us
steps, so that bench now takes steps of up to 5 us
(``doc/notes/enable-layout.md``).

current_limit
~~~~~~~~~~~~~

The cell and its threshold are described in the section Current limit.

.. figure:: plots/current_limit_layout.png

   current_limit: the sense resistor and the resistor between the replicas'
   lines on the west edge, the transistors under the kick capacitor.

power_good
~~~~~~~~~~

``power_good`` is drawn by ``layout/power_good.tcl`` as a strip of 12.2 um by
115.55 um for the channel between bias_gen and the divider. Every transistor is
a one-finger generator unit, units stand in short rows of ringed groups stacked
up the cell, and a net's Metal3 tracks meet on a Metal4 spine that spans only
its own rows, so nets that lie apart share an x. The input pair stands side by
side in one orientation in a ring of its own on the tail, the mirror upright
under it, and the pair's row places PGS's track level with its pin on the east
edge. XR's four segments stand upright on the west side, and XCf, XCcmd and XCm
are tall plates over the rows. XRv, which feeds the driver's supply vp from VOUT, stands upright on the east side beside the top two rows, whose ring is on vp. OFF, HOLD, VBN, VREF and VOUT enter on the south
edge, VIN on the west edge level with bias_gen's top rail, and PG leaves on the
north edge. The cell's own sign-off, ``signoff run signoff/power_good.toml``,
runs DRC, LVS and extraction on it and on the divider, the rows of the section
Power-good, and the planted slip ``tests/faults/power_good_slew_sink_short.patch``
(XMno drawn 0.5 um long for 2 um in the script and the schematic alike), which
the rise row catches. The design, the spread of the rise and the layout's
lessons are in ``doc/notes/power-good.md``.

.. figure:: plots/power_good_layout.png

   power_good: the gating and filter rows at the bottom, the comparator above
   them with PGS on the east edge, the slew-current rows beside XR and the
   driver and XRv at the top (``make plots`` from the GDS of ``make layout``, commit ce84224).

Typical curves
--------------

The curves are drawn by ``make plots`` (``doc/plot_curves.py``), which runs the
named ``signoff sim`` commands into ``build/plots``. No waveform data is kept
in the project.

.. figure:: plots/loop_gain.png

   Loop gain and phase at the sense pin at 0, 1 and 10 mA with 0 and 100 pF,
   tt, 3.3 V, 27 C (``signoff sim signoff/lioq.toml loop --corner tt --at
   iload=0,1m,10m --at cload=0,100p --at vdd=3.3``, every leaf extracted).

.. figure:: plots/load_step.png

   VOUT during a 0 to 10 mA load step and back with 1 us edges and 100 pF at
   tt, slow and fast (``signoff sim signoff/lioq.toml load_step --corner tt``,
   ``--corner slow`` and ``--corner fast``, every leaf extracted).

.. figure:: plots/startup.png

   VIN, VOUT and the reference across the degeneration resistor after a 10 us
   supply ramp to 3.3 V, no load, 100 pF, tt, 27 C (``signoff sim
   signoff/lioq.toml startup --corner tt``, every leaf extracted).

.. figure:: plots/wake.png

   EN, VOUT and the reference across the degeneration resistor as EN rises to
   0.9 V in 1 us after 1 ms off, 10 mA, 100 pF, at tt, slow and fast
   (``signoff sim signoff/lioq.toml wake --corner tt``, ``--corner slow`` and
   ``--corner fast``, every leaf extracted).

.. figure:: plots/line_step.png

   VIN and VOUT while VIN falls from 3.3 to 2.0 V and rises back with 1 us
   edges, at no load and 10 mA with 100 pF, tt, 27 C (``signoff sim
   signoff/lioq.toml line_step --corner tt --at iload=0,10m``, every leaf
   extracted).

.. figure:: plots/trim.png

   VOUT against trim code at 1 mA, 3.3 V, 27 C, tt. The line is the error
   model at every code, and the squares are the transistors at the codes that
   the model bench simulates there (``signoff sim signoff/lioq.toml model
   --corner tt``; model, and every leaf extracted for the squares).

.. figure:: plots/noise.png

   Output noise density at 1 mA and 100 pF, tt, 3.3 V, 27 C, of the regulator
   (``signoff sim signoff/lioq.toml noise --corner tt``, every leaf
   extracted), with the model's contributors from the block ``.noise`` runs of
   ``signoff sim signoff/lioq.toml model --corner tt`` (model).

.. figure:: plots/quiescent.png

   No-load input current, divider included, from a settled transient, against
   VIN at -20, 27 and 85 C, tt (``signoff sim signoff/lioq.toml quiescent
   --corner tt --at vdd=1.6,1.8,2.0,2.2,2.4,2.6,2.8,3.0,3.3 --at
   temp=-20,27,85 --samples 0``, every leaf extracted).
