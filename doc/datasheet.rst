Lioq datasheet
==============

Lioq is an output-capacitorless LDO hard macro in IHP SG13G2. It takes 1.6 to
3.3 V and gives a trimmed 1.2 V rail for an always-on digital domain, from no
load to 10 mA, with at most 100 pF on the rail and no external capacitor.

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
     - trim code in two's complement, levels of the 1.2 V domain

Trim
----

The trim code is a 4-bit two's complement number on TRIM3 (sign) to TRIM0. Code
0 (0000) is nominal and each step raises VOUT by 0.5 % of 1.2 V, so the range
is -4.0 % (1000) to +3.5 % (0111). Four bits can't reach +4.0 %. The pins must
read 0000 while the rail is still down. The production trim measures VOUT at
codes 0 and -8 at 27 C, 3.3 V and 1 mA, fits a line through the two readings,
and programs the code nearest 1.2 V (``python3 -m lioq.trim READINGS``).

Sense pin
---------

VSNS must be tied to VOUT at the load. An open VSNS pulls the feedback node to
VSS, turns both pass devices fully on and puts VIN on the 1.2 V domain. There
is no internal tie from VSNS to VOUT because it would shunt the point where the
stability bench breaks the loop.

Characteristics
---------------

The figures are in the README's table of results, with the run that made each.
They come from sign-off runs with the drawn error_amp and second_stage
extracted (capacitance only) and the other blocks as schematics with estimated
wire loads.

Start-up and supply events
--------------------------

The bias generator restarts at DC: a detector compares a copy of the loop
current with a current that owes nothing to the bias, and while the bias is
dead it injects into the bias lines and holds both pass devices off. In the
sign-off run that the README names, at every corner, VOUT stayed below
1.268 V through a 10 us start-up ramp, a 1 ms ramp, a 100 ms ramp, a fall of
VIN from 3.3 to 1.6 V in 10 us at no load and at 10 mA, and a restart from a
dead bias with VIN already steady. It was back within 2 % at most
21.0 us after the fall and 27.1 us after the dead restart.

Known limits
------------

- Output noise is far above the 150 uVrms stretch goal (see the README).
