# Lioq

Lioq is an output-capacitorless LDO hard macro in IHP SG13G2. It takes 1.6 to 3.3 V from a single cell and gives a trimmed 1.2 V rail for the always-on digital domain of a wearable patch, from no load to 10 mA, with at most 100 pF on the rail and no external capacitor. Its main figure is the no-load input current, at most 4 uA with the divider included.

The design uses adaptive power transistors, after the paper of S. S. Chong and P. K. Chan on a 0.9 uA output-capacitorless LDO regulator with adaptive power transistors (IEEE Transactions on Circuits and Systems I, vol. 60, no. 4, 2013, sections II and III). A small sub-power PMOS (MSP) carries light loads in a two-stage loop. Above a threshold current (about 400 uA at tt by hand calculation, 271 uA in the extracted stage's own bench) a non-inverting second stage wakes the main power PMOS (MP), and the loop becomes three-stage. The error amplifier takes extra current from a copy of the MSP current, so it is fast under load and frugal at rest.

```
VIN ──┬────────────────┬─────────────────────┬────────────────────────┐
      │                │                     │                        │
 ┌────┴─────┐ VBP,VBN  ┌┴───────────────┐ V1  ┌┴──────────────┐ V2  ┌───┴───────────┐ ISP,IMP ┌───────────────┐
 │ bias_gen ├────────►│ error_amp       ├──┬─►│ second_stage  ├────►│ MP, MSP       ├────────►│ current_limit │
 │ +start-up│ VBNC     │ folded cascode  │  │  └──────┬────────┘     │ power_stage   │         │ sense, kick   │
 └──┬───────┘          │ dynamic bias    │  └─────────┼─────────────►│ replicas,lifts│◄────────┤               │
    │ VBN,HOLD VREF ──►│ Cc to VOUT      │◄──── VOUT ─┴── Cm ──┐     └─────┬─────────┘LIFT,KICK└───────┬───────┘
    │ ┌────────────┐   └───────▲─────────┘                     │           │                         │
    └►│ power_good ├─► PG  VFB │    V1 ──►┌───────────┐        ├───────────┴─────────────────────────┘
      │ comparator │ ┌─────────┴────────┐ │ overshoot ├────────┤
      │ filter     │◄┤ feedback_divider │ └───────────┘        │
      └────────────┘ │ rhigh, 16 taps   │◄──── VSNS ───────────┘ (tied at the load)
        PGS, VREF    └──────▲───────────┘
                  TRIM[3:0] ┘
```
## Blocks

Each block is one hand-written subcircuit in `cells/`, and `cells/lioq_ldo.spice` connects them. Only sg13_hv MOS, rhigh and cap_cmim are used. All nine leaves are drawn, and the regulator's benches simulate them from their extracted netlists.

| cell | contents |
|---|---|
| bias_gen | rhigh-degenerated beta-multiplier, 100 nA per unit branch, cascode bias lines that follow a fast fall of VIN, capacitive start-up through diodes, a dead-state detector that works at DC and reads a copy of the reference current taken through the same cascodes, separate lines for the error amplifier and the V2 pull-up, a hold line that turns on the pull-ups on V1 and V2 in power_stage while VIN is short of the amplifier's headroom, or while the bias is dead and VOUT is still down, and clamps that hold every line at a rail while EN is low |
| error_amp | PMOS-input folded cascode with a plain PMOS mirror. A 1:80 copy of MSP, with a ceiling near 1.2 uA, adds four times its current to the tail and six times to each folding sink, so the input pair and the cascodes scale with the load. Cc of 1.54 pF runs from VOUT to the folding node, and a direct Miller capacitor of 0.22 pF from V1 to VOUT damps the cascode loop at light load. Drawn |
| second_stage | 1:80 copy of MSP into a 1:2 NMOS mirror that pulls V2 against a 10 uA PMOS source, which puts I_th near 400 uA at tt by hand calculation (80 x 10 uA / 2), and a 4 pF Miller capacitor from V2 to VOUT, half of it behind a 10 kohm rhigh so that V2 runs ahead of it on a load step and MP wakes sooner. Drawn |
| power_stage | MSP 120u/0.4u and MP 660u/0.4u, and the hold's pull-ups, XMH1 (2u/0.5u) on V1 and XMH2 (10u/0.5u) on V2, whose gates take the hold line from bias_gen, a clamp XMC2 (four fingers of 10u/0.4u) that holds V2 at VIN from the on line, which stays low from the start of a supply ramp with EN low, and for the current limit a 1:160 replica of MSP and a 1:140 replica of MP, the lifts XML1 on V1 and XML2 on V2, and the kick device XMK2 on V2. Drawn |
| overshoot | pull-down on VOUT with its gate coupled by 2 pF and biased through 5 Mohm from its own diode; a discharge device turned on by a current comparator once MSP carries under about 0.7 uA; a follower that takes V1 down with a falling VIN, so MSP's gate falls with its source, and carries nothing at rest; both gates clamped to VSS, and the follower's node held at VIN, while EN is low. Drawn |
| enable | EN threshold set by an NMOS against a current-limited PMOS pull-up chain, with hysteresis from shorting part of the chain while off and capacitors that hold the sense node through the switching, so each EN edge changes the on and off lines once, on and off lines at VIN levels, and, only while off, a weak pull-down on EN and a 10 kohm rhigh pull-down on VOUT |
| feedback_divider | 1.2 Mohm rhigh string with 16 taps graded for equal output steps, a binary tree of NMOS switches, four level shifters from the 1.2 V domain, and power-good's sense point PGS inside the string above the taps, where it reaches VREF at 1.115 V of VOUT. Drawn |
| current_limit | the replicas' currents returned to VOUT through a 6.5 kohm rhigh sense resistor, an NMOS on VOUT whose threshold across that resistor is the limit's reference (no bias current, so it holds through a wake and a restart), a diode that the lifts in power_stage mirror, a kick of V2 through a 0.2 pF capacitor on a fast rise of VOUT, and switches that keep the lifts and the kick off while EN is low. Drawn |
| power_good | a PMOS pair comparing PGS with VREF on its own bias line from VBN, hysteresis once PG is up, a filter that delays only PG's fall, a driver fed from VOUT through 33 kohm of rhigh, whose rise is set by an NMOS threshold across rhigh, and a fast path that takes PG low from the off line. PG is low while EN is low and while the hold is on. Drawn |

## Pins

| pin | type | description |
|---|---|---|
| VIN | supply | 1.6 to 3.3 V, stays in range once up (see the datasheet's Start-up and supply events) |
| VSS | ground | |
| VOUT | output | 1.2 V, 0 to 10 mA, 0 to 100 pF |
| VSNS | input | feedback sense, tied to VOUT at the load |
| VREF | input | 0.5 V reference, sees only a gate |
| TRIM0 to TRIM3 | input | trim code in two's complement, levels of the 1.2 V domain, 0000 nominal, one step +0.5 % |
| EN | input | enable, active high, on at 0.9 V and above and off at 0.4 V and below, a gate input that may sit above VIN, driven or tied |
| PG | output | power-good, high at VOUT's level once VOUT has risen past 1.08 to 1.15 V, low once it has stayed under the falling threshold through the filter, while EN is low and while the bias is held; for a CMOS gate, not a resistive load |

The datasheet (`doc/datasheet.rst`) gives the trim range and the reason VSNS has no internal tie.

## Power-down

EN low puts Lioq into the dead state that its restart already handles. Every bias line is clamped to a rail, the dead-state detector is held at VSS, the hold keeps V1 and V2 at VIN so that both pass devices are off, and VOUT is pulled to VSS through about 10 kohm. Only the detector's reference stack keeps running, because a switch in it would upset the detector for hundreds of microseconds after a wake. When EN rises, the clamps let go, the detector finds the bias dead and injects, and the regulator comes up as after the release of a dead bias with VIN steady. The TRIM pins read 0000 while the 1.2 V domain is down, so the output comes up at code 0 and takes its trimmed code when that domain writes it again.

The datasheet's sections Power-down and Application notes give the level of every node with EN low, the wake-up figures, the load that the VOUT pull-down puts on a source that holds VOUT up, and why EN must be driven or tied. Its section Output above the input gives the reverse current into VIN when VOUT is held up while VIN is down: no source may hold VOUT above VIN, or the integrator adds a blocking device.

![wake-up after 1 ms off](doc/plots/wake.png)

EN, VOUT and the reference across the degeneration resistor as EN rises to 0.9 V in 1 us after 1 ms off, at 10 mA with 100 pF, at tt, slow and fast (`signoff sim signoff/lioq.toml wake` with `--corner tt`, `--corner slow` and `--corner fast`, every leaf extracted, on commit c946a4d), drawn by `make plots`.

## Current limit

Replicas of MSP and MP in power_stage return 1/160 and 1/140 of the pass current to VOUT through a sense resistor in `current_limit`. Once the voltage across it reaches the threshold of an NMOS on VOUT, lifts in power_stage pull V1 and V2 towards VIN, so a short on VOUT is held at 13.7 mA at slow, 18.0 mA at tt and 28.8 mA at fast, under the 35 mA at which power_stage's stripes come within 10 % of the kit's current rule, while the output stays within 1 % up to 18.3, 19.1 and 26.2 mA (clean-clone run of commit d987ccc). The reference is a threshold across rhigh and needs no bias, so it holds through a wake and a restart. When a short goes, a kick of V2 on the fast rise of VOUT keeps the output at or below 1.303 V at every corner. The datasheet's section Current limit gives the window corner by corner, and `doc/notes/current-limit.md` the spread over rhigh's corners and mismatch.

![current limit](doc/plots/overload.png)

VOUT against the output current as a load conductance rises on top of 10 mA, and VOUT and the current through a 1 ohm short held for 100 us, with 100 pF, at tt, slow and fast (`signoff sim signoff/lioq.toml overload` with `--corner tt`, `--corner slow` and `--corner fast`, every leaf extracted, on commit 1274214), drawn by `make plots`.

## Power-good

PG is the always-on domain's reset. It swings between VSS and VOUT, so the domain takes it without a level shifter, and it is meant for a CMOS gate. `power_good` compares PGS, a point of the divider's string above the trim taps, with VREF, so PG rises as VOUT passes 1.095 to 1.129 V (20 samples at each corner) whatever the trim code, and falls once VOUT has stayed under a threshold 27.5 to 70 mV lower for the filter's 6.5 to 28.3 us. PG stays high through the load step, the line transient and the fast fall of VIN, falls in a held short and comes back after it, and is held low while EN is low and while the bias is held. With EN falling at 10 mA it is low before VOUT has fallen 16.3 mV, against the 50 mV allowed. It rises in 4.2 to 7.9 us into 1 pF and falls in nanoseconds. The cell adds about 0.1 uA to the no-load current. The datasheet's section Power-good gives the figures corner by corner and on the regulator, and a timing figure. The cell's figures are from `signoff run signoff/power_good.toml` on the drawn cell and the drawn divider in the clean-clone `.ci/run` of commit ce84224, the regulator's from its own benches with every leaf extracted in that of commit d987ccc.

![power-good](doc/plots/power_good.png)

VIN or EN, VOUT and PG through a start-up, a 0 to 10 mA load step, a 1 ohm short held for 100 us and EN falling at 10 mA, at tt with 100 pF on VOUT and 1 pF on PG (`signoff sim signoff/lioq.toml` of startup, load_step, overload and wake with `--corner tt`, every leaf extracted, on commit ddf0267), drawn by `make plots`.

## Results

The table is the one that `signoff run signoff/lioq.toml` wrote to `build/signoff/lioq/spec/table.md` in the `.ci/run` on a clean clone of commit d987ccc, with the current limit, power-good, the cut of the sign-off's cost and MSP at 120u: all nine leaves extracted from their drawn layouts (capacitance only, each transistor's fingers merged into one device), and the nets between blocks loaded with the drawn top's wiring from `cells/top_wiring.spice`. The run ended with exit code 0 and every configuration, the regulator's and the macro's included, in SIGNOFF PASS, with every planted fault caught. `signoff/pending` holds no sign-off item, only the project's own open items: rows that lost room to the current limit, to power-good and to the wider MSP against the runs before each, with their figures, the CPU time and Newton iterations of the whole run, which are over the bound that the CPU cut set (below), and stops of the EN and loop benches at corners outside the sign-off's rows. The matrix is solved by KLU except in the noise analyses and the dead start's held operating point, and the loop bench measures both probes from one S-parameter analysis (`doc/notes/cpu-time.md`).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input current at no load, divider included, at 3.3 V and 27 C, taken from a settled transient | at most 4 | 3.0769 | uA | tt | 3.0769 | 3.0769 | met |
| worst output error against 1.2 V at trim code 0, loads of 0, 1 and 10 mA; within the trim range | at most 3.5 | 0.040417 | % | tt | 0.040417 | 0.040417 | met |
| worst output error against 1.2 V at trim code 0, loads of 0, 1 and 10 mA; within the trim range | at most 3.5 | 0.072583 | % | fast | 0.022833 | 0.072583 | met |
| loop broken at the sense pin, at 0, 0.1, 1 and 10 mA, 0 and 100 pF, at both ends of the supply | at least 45 | 60.219 | deg | fast cload=100p iload=0 vdd=3.3 | 60.219 | 89.487 | met |
| 0 to 10 mA in 1 us with 100 pF, drop below the output before the edge | at most 250 | 200.78 | mV | fast | 191.95 | 200.78 | met |
| 10 to 0 mA in 1 us with 100 pF, rise above the output before the edge | at most 200 | 139.61 | mV | slow | 75.071 | 139.61 | met |
| from the start of either edge until the output stays within 1% of its final value | at most 10 | 5.697 | us | slow | 2.4736 | 5.697 | met |
| output at 1.6 V and 10 mA against the output at 3.3 V and 10 mA, at -20 C | at most 1 | 0.0032492 | % | slow | 0.0032492 | 0.0032492 | met |
| from the start of a 10 us supply ramp, no load, 100 pF, until the output stays within 2% of final | at most 50 | 31.35 | us | slow | 8.6084 | 31.35 | met |
| from the start of the same ramp until the bias generator's reference current stays within 10% of final | at most 50 | 15.331 | us | slow | 11.733 | 15.331 | met |
| output at 1 mA against 1.2 V after one trim at 27 C, over 1.6 to 3.3 V and -20 to 85 C | at most 1.5 | 0.27215 | % | tt sample 12 | 0.026118 | 0.27215 | met |
| reported beside the trimmed accuracy: the same conditions at trim code 0; no limit | no limit | 0.23031 | % | tt sample 1 | 0.026118 | 0.94761 | measured (stretch) |
| trimmed output voltage, model against transistors | at most 5 | 0.0055435 | mV | slow | 0.0013932 | 0.0055435 | met |
| worst trimmed error across 1,000 model draws | at most 0.8 | 0.34759 | % | fast | 0.30847 | 0.34759 | met (stretch) |
| output noise from 10 Hz to 100 kHz, from .noise, at 1 mA and 100 pF | at most 150 | 92.417 | uVrms | slow | 89.997 | 92.417 | met (stretch) |
| standard deviation over the samples of the signed output error at trim code 0, 27 C, 3.3 V and 1 mA | at most 0.8 | 0.44645 | % | slow, sigma of 20 samples | 0.44211 | 0.44645 | met |
| error model: standard deviation of the signed error at trim code 0, 27 C and 3.3 V across its 1,000 draws, beside the trim bench's sigma over its 20 samples; no limit | no limit | 0.30729 | % | tt | 0.30484 | 0.31081 | measured (stretch) |
| the locked undershoot of the 0 to 10 mA edge, held 10 % inside its 250 mV | at most 225 | 200.78 | mV | fast | 191.95 | 200.78 | met |
| 0 to 10 mA in 1 us with 100 pF, drop below the output before the edge, at 1.6 and 3.3 V and at -20 and 85 C | at most 250 | 236.19 | mV | slow temp=85 vdd=1.6 | 165.75 | 236.19 | met |
| 10 to 0 mA in 1 us with 100 pF, rise above the output before the edge, at 1.6 and 3.3 V and at -20 and 85 C | at most 200 | 139.61 | mV | slow temp=-20 vdd=1.6 | 64.923 | 139.61 | met |
| from the start of either edge until the output stays within 1% of its final value, at 1.6 and 3.3 V and at -20 and 85 C | at most 10 | 5.697 | us | slow temp=-20 vdd=1.6 | 2.4736 | 5.697 | met |
| every loop at once, broken by a probe at V1 between the error amplifier and the stages it drives | at least 45 | 49.824 | deg | slow cload=100p iload=100u vdd=3.3 | 49.824 | 115.72 | met |
| ring of the fastest loop mode after a 5 % load step with a 0.5 ns edge, each swing in percent of the one before, which is the overshoot of the matching second-order step | at most 22.5 | 20.243 | % | slow cload=0 iload=0 vdd=1.6 | 1.7247 | 20.243 | met |
| input current at no load over 20 fixed-seed mismatch samples, every sample held to the limit | at most 4 | 3.5185 | uA | tt sample 3 | 2.7898 | 3.5185 | met |
| input current at no load at the slow and fast corners, printed for integrators; the specification sets no limit there | no limit | 1.856 | uA | slow | 1.856 | 5.6267 | measured (stretch) |
| largest excursion of the reference across the degeneration resistor during the 0 to 10 mA step and back, in percent of its settled value | at most 2 | 0.92638 | % | slow | 0.63718 | 0.92638 | met |
| highest output during the 10 us supply ramp and after it, 10 % above nominal | at most 1.32 | 1.2436 | V | fast | 1.2027 | 1.2436 | met |
| highest output of either copy, at no load and at 10 mA, through start-up and a fall of VIN from 3.3 to 1.6 V in 10 us | at most 1.32 | 1.2458 | V | fast | 1.2164 | 1.2458 | met |
| from the start of the fall until both outputs stay within 2 % of their final values; printed only if both regulate afterwards | at most 50 | 10.367 | us | slow | 4.7345 | 10.367 | met |
| highest output after the bias is released from its dead state with VIN already steady | at most 1.32 | 1.2773 | V | fast | 1.2017 | 1.2773 | met |
| from the release of the dead bias, with VIN steady and no capacitive kick, until the output stays within 2 % of final | at most 50 | 19.29 | us | slow | 8.9594 | 19.29 | met |
| highest output during a supply ramp from 0 V in 1 ms and in 100 ms, no load, 100 pF | at most 1.32 | 1.2312 | V | fast tramp=1m | 1.2022 | 1.2312 | met |
| from VIN reaching the low end of the supply range during the ramp until the output stays within 2 % of final, zero where it is in the band by then | at most 50 | 0 | us | tt tramp=1m | 0 | 0 | met |
| reference across the degeneration resistor 200 us after VIN falls from 3.3 V to vfall in 1 us, against its value before the fall | at most 10 | 0.31382 | % | slow iload=0 vfall=1.6 | 0.14693 | 0.31382 | met |
| output against 1.2 V 200 us after the same fall | at most 2 | 0.087917 | % | fast iload=10m vfall=1.6 | 0.019167 | 0.087917 | met |
| highest output through start-up and the same fall, 10 % above nominal | at most 1.32 | 1.3095 | V | tt iload=10m vfall=1.6 | 1.2165 | 1.3095 | met |
| lowest output after the same fall | at least 1.1 | 1.1434 | V | slow iload=0 vfall=2.0 | 1.1434 | 1.1837 | met |
| time the output spends outside 2 % of 1.2 V after the same fall | at most 10 | 8.271 | us | tt iload=0 vfall=1.6 | 0.59914 | 8.271 | met |
| highest output while VIN falls from 3.3 to 2.0 V in 1 us and rises back in 1 us, 10 % above nominal | at most 1.32 | 1.3173 | V | slow iload=0 | 1.2716 | 1.3173 | met |
| error model: largest deviation of any trim step from 0.5 % of 1.2 V (6.000 mV), from the divider's own runs at every code at -20, 27 and 85 C | at most 0.3 | 0.070994 | mV | fast | 0.0072718 | 0.070994 | met |
| error model: reported beside its trimmed accuracy, the worst error at trim code 0 across the same 1,000 draws; no limit | no limit | 1.2556 | % | tt | 1.246 | 1.2808 | measured (stretch) |
| error model: output noise from 10 Hz to 100 kHz at 1 mA, from the amplifier's and the divider's own .noise runs and the noise gain | at most 150 | 92.675 | uVrms | slow | 90.094 | 92.675 | met (stretch) |
| from the start of an EN edge to 0.9 V in 1 us, VIN steady, until the output stays within 2 % of final, zero where it never left; 0 and 10 mA, 0 and 100 pF, after 1 ms and after 2 us with EN low | at most 50 | 43.474 | us | slow | 11.141 | 43.474 | met |
| the same settling for an EN edge 20 us after VIN came up with EN low, printed beside the wake-up rows | at most 50 | 48.394 | us | slow | 11.144 | 48.394 | met (stretch) |
| highest output after each EN edge of the wake bench, the one 20 us after VIN came up included, 10 % above nominal | at most 1.32 | 1.2411 | V | fast | 1.2018 | 1.2411 | met |
| input current with EN low at no load, with VOUT free and with VOUT held at 1.2 V through 1 kohm, the worse of the two, from the last millisecond of a 10 ms transient, printed only if it agrees with the millisecond before | at most 20 | 10.238 | nA | tt | 10.238 | 10.238 | met |
| the same input current with EN low at the slow and fast corners, printed for integrators | no limit | 2.7578 | nA | slow | 2.7578 | 26.997 | measured (stretch) |
| output 200 us after EN falls, no load, 100 pF | at most 0.1 | 0.00010723 | V | fast | 1.0088e-06 | 0.00010723 | met |
| highest output through a 10 us VIN ramp from 0 V with EN low and for 10 ms after it, no load, 100 pF | at most 0.1 | 0.077867 | V | slow | 0.064319 | 0.077867 | met |
| the same output through the ramp with EN low, held 10 % inside its 0.1 V, because the charge that MP and MSP pass into VOUT before the hold acts moves with the NMOS and PMOS corners apart | at most 0.09 | 0.077867 | V | slow | 0.064319 | 0.077867 | met |
| EN level at which the on line rises, on a 20 V/s ramp after a supply ramp with EN low; printed only if ON and OFF reached their rails both ways | at most 0.9 | 0.83805 | V | slow vdd=3.3 | 0.48951 | 0.83805 | met |
| EN level at which the on line falls, on the same ramp back down | at least 0.4 | 0.42666 | V | fast vdd=1.6 | 0.42666 | 0.74663 | met |
| rising less falling EN threshold | at least 50 | 62.421 | mV | slow vdd=1.6 | 62.421 | 91.424 | met |
| current of the enable cell with EN high, VIN and EN pin together, the higher of EN at VIN and at 0.9 V, each averaged over the last 300 us of a 500 us hold | at most 50 | 28.592 | nA | slow vdd=3.3 | 3.7828 | 28.592 | met |
| current from VOUT into VIN, with VOUT held at 1.2 V through 1 ohm, EN low and VIN held at 0 V through 1 ohm; MP and MSP conduct backwards, and their drain junctions to the well are forward biased | no limit | 37.055 | mA | tt | 37.055 | 39.385 | measured (stretch) |
| VIN with the same VOUT and EN low, VIN left with 1 nF and 1 Mohm to VSS | no limit | 0.93703 | V | tt | 0.93703 | 1.0492 | measured (stretch) |
| current that the source holding VOUT supplies while VIN floats as above | no limit | 39.914 | uA | tt | 39.914 | 79.289 | measured (stretch) |
| changes of state of the on line (crossings of VIN/2) while EN rises from 0 to 1.0 V at 1 V/ms with VIN steady; printed only if the regulator regulates after the edge | at least 1, at most 1 | 1 |  | tt iload=0 | 1 | 1 | met |
| changes of state of the on line while EN falls back from 1.0 V to 0 V at 1 V/ms | at least 1, at most 1 | 1 |  | tt iload=0 | 1 | 1 | met |
| changes of state of the off line on the same rising edge of EN | at least 1, at most 1 | 1 |  | tt iload=0 | 1 | 1 | met |
| changes of state of the off line on the same falling edge of EN | at least 1, at most 1 | 1 |  | tt iload=0 | 1 | 1 | met |
| output current at which VOUT has fallen 1 % as a conductance on top of 10 mA rises slowly, 100 pF; the 10 mA rows plus 20 % | at least 12 | 18.282 | mA | slow | 18.282 | 26.208 | met |
| current into a 1 ohm short on top of the 10 mA load, over the last 20 us of 100 us, 100 pF; inside power_stage's current rule with 10 % to spare | at most 35 | 28.768 | mA | fast | 13.733 | 28.768 | met |
| the same short with no output capacitor | at most 35 | 28.768 | mA | fast | 13.734 | 28.768 | met |
| largest departure of the current into each short from its held value, from 20 us after the short starts to its end, 100 pF | at most 10 | 0.0011471 | % | fast | 0.00050031 | 0.0011471 | met |
| the same with no output capacitor | at most 10 | 0.024458 | % | tt | 0.0037134 | 0.024458 | met |
| highest VOUT after each short goes in 1 us, once with the 10 mA left on and once with the load stepping from the limit to none, 100 pF | at most 1.32 | 1.2731 | V | fast | 1.2026 | 1.2731 | met |
| the same with no output capacitor | at most 1.32 | 1.3027 | V | fast | 1.2026 | 1.3027 | met |
| time from the start of each short's removal to the last exit from 2 % of the final value, 100 pF | at most 50 | 1.6452 | us | slow | 1.0621 | 1.6452 | met |
| the same with no output capacitor | at most 50 | 1.6331 | us | slow | 1.0142 | 1.6331 | met |
| highest current into a 1 ohm short that is on through a 10 us supply ramp, from 20 us after the ramp to 130 us, 100 pF | at most 35 | 28.815 | mA | fast | 28.815 | 28.815 | met |
| VOUT when PG first passes 0.2 V on a 10 us supply ramp from 0 V, no load, 100 pF: PG is held low until VOUT is past the lowest rising threshold | at least 1.08 | 1.1913 | V | fast | 1.1913 | 1.2012 | met |
| time from the start of the supply ramp until PG reaches 1.08 V (90 % of 1.2 V) | at most 80 | 52.232 | us | slow | 15.575 | 52.232 | met |
| VOUT's highest less lowest level through PG's rising edge, from PG at 0.12 V to 10 us after it reaches 1.08 V | at most 5 | 0.5421 | mV | fast | 0.26557 | 0.5421 | met |
| VREF's largest departure from its final level through the same edge, VREF behind 20 kohm and 1 pF | at most 1 | 0.047166 | mV | fast | 0.011242 | 0.047166 | met |
| time from the start of each EN edge of the wake bench until PG is last under 1.08 V, zero where it never fell | at most 80 | 68.35 | us | slow | 19.074 | 68.35 | met |
| highest PG with EN low through a 10 us supply ramp from 0 V and the 10 ms after it with VOUT free, and with VOUT held at 1.2 V from outside from the time VIN reaches 1.2 V | at most 0.2 | 0.0065622 | V | slow | 0.0038719 | 0.0065622 | met |
| time from the off line crossing half of VIN after EN falls from 0.9 V in 1 us (the wake bench's first fall), at 10 mA and 100 pF, until PG is under 0.2 V, zero where it was already | at most 1 | 0.0076 | us | slow | 0 | 0.0076 | met |
| fall of VOUT from its level before EN falls to its level when PG passes 0.2 V, same case | at most 50 | 16.339 | mV | fast | 1.672 | 16.339 | met |
| time from the start of EN's fall to the off line crossing half of VIN, printed beside the PG rows; no limit | no limit | 20.28 | us | tt | 20.28 | 30.079 | measured (stretch) |
| largest VOUT less PG through the 0 to 10 mA step and back: PG follows VOUT and does not fall | at most 0.1 | 0.06772 | V | slow | 0.049375 | 0.06772 | met |
| largest VOUT less PG from before the load comes on to the end of the fast fall bench | at most 0.1 | 0.071699 | V | slow iload=10m vfall=2.0 | 0.0087997 | 0.071699 | met |
| largest VOUT less PG from before the load comes on to the end of the line transient | at most 0.1 | 0.071699 | V | slow iload=10m | 0.011864 | 0.071699 | met |
| highest PG over the last 20 us of each held 1 ohm short, 100 pF | at most 0.2 | 8.3484e-08 | V | fast | 1.7021e-08 | 8.3484e-08 | met |
| the same with no output capacitor | at most 0.2 | 8.35e-08 | V | fast | 1.7031e-08 | 8.35e-08 | met |
| time from the start of each short's removal until PG is back at 1.08 V, before the next event 50 us later, 100 pF | at most 50 | 22.441 | us | slow | 8.8588 | 22.441 | met |
| the same with no output capacitor | at most 50 | 22.451 | us | slow | 8.9039 | 22.451 | met |
| no-load input current with the current limit and power-good, at most 150 nA over the 3.0272 uA of the clean-clone run of commit 1274214, with the limit and before power-good | at most 3.1772 | 3.0769 | uA | tt | 3.0769 | 3.0769 | met |

The rows "trimmed output voltage, model against transistors", "worst trimmed error across 1,000 model draws" and the four rows whose text begins with "error model" are figures of the error model (below); the agreement row compares it with the transistors. Every other row is from the transistors.

Rows of the project's own: the undershoot held to 225 mV, 10 % inside the locked 250 mV, in this configuration and on the extracted macro, the load step's undershoot, overshoot and settling at each crossing of 1.6 and 3.3 V with -20 and 85 C at every corner, in this configuration and on the extracted macro, all-loop margin, ring after a small load step (at most 22.5 %, 10 % inside the first bound of 25 %), no-load current over 20 mismatch samples and at slow and fast, reference excursion during the load step, the peaks and recovery times of the supply ramp, the supply fall, the dead start and the slow ramps, the fast supply fall, the line transient, the spread of the untrimmed error at the trim point, the model's trim step, untrimmed spread and sigma and noise, the power-down rows (EN levels and the enable cell's current, the changes of state of the on and off lines on 1 V/ms EN edges, wake-up settling and peak, the output and the input current with EN low) and the reverse current with VOUT held up from outside. Every row is met. The corners run the slow MOS only cold and the fast MOS only hot, so the load step also runs at the twelve crossings of the supply and temperature ends. Its worst crossing is ss, 1.6 V and 85 C, with an undershoot of 236.19 mV (238.95 mV on the extracted macro), where the drawn regulator with MSP at 80u read 304.77 mV and MP woke too late; the overshoot and settling are worst at slow itself (139.61 mV and 5.70 us). MSP is now 120u with each of its copies at its ratio and MP 660u in the same two rows, and Cm1 is 0.22 pF (`doc/notes/load-step-hot.md`). At the corners the undershoot reads at most 200.78 mV (fast), 191.95 mV at slow, the ring at most 20.24 % and the all-loop margin at least 49.82 deg, against 51.90 deg before the change. After a 1 us fall of VIN the output stays at 1.143 V or above and is outside 2 % for at most 8.27 us, with a follower that takes V1 down with VIN (`doc/notes/fast-fall-dip.md`). The wake after 1 ms with EN low settles in 43.5 us at slow, and 48.4 us 20 us after the supply came up (`doc/notes/bias-gen-layout.md`). The output through a 10 us supply ramp with EN low reaches 0.0779 V at slow against the project's 0.09 V (`doc/notes/off-state-ramp.md`), and each EN edge changes the on and off lines exactly once (`doc/notes/enable-chatter.md`). The thinnest margins are the line transient's peak at slow and no load (1.3173 V against 1.32 V), the fast fall's peak at tt and 10 mA (1.3095 V against 1.32 V), the falling EN threshold at fast and 1.6 V (0.4267 V against 0.4 V) and the wake 20 us after the supply at slow (48.39 us against 50 us, a stretch row). The untrimmed error at the trim point has a standard deviation of 0.442 to 0.446 % over the 20 samples against the row's 0.8 %, and the model's 1,000 draws give 0.305 to 0.311 %. Those 20 samples are not the ones of earlier runs (0.340 to 0.346 %): the kit draws mismatch in netlist order, and the extracted error_amp now lists the copy XMcp first, so the same seeds give other samples. The trimmed accuracy over 20 samples at each corner is at most 0.272 % against 1.5 %.

The three planted circuit faults are the pull-down on VOUT drawn at 0.4u for 4u (caught by the no-load current), the divider segment XRSP3 drawn at 3.03 um for 3.33 um (caught by the model's trim step) and the switch in XMI2's source gated by OFF where ON was meant (caught by the input current with EN low, 25.3 uA against 20 nA at tt in a single `signoff sim` of the patched copy).

## Error model

The error model (`lioq/model.py`) predicts the output from the blocks' own runs at one corner:

```
VOUT(code, T, VIN) = (VREF + Vos(T, VIN)) / beta(code, T)
```

beta is the divider's ratio V(VFB)/V(VSNS), from a DC sweep of the divider alone at every code and at -20, 27 and 85 C. Vos is the error amplifier's input offset, from the amplifier with its bias generator and with the second stage, the power stage and the overshoot network as its load carrying 1 mA, at the three temperatures and at 1.6 and 3.3 V. Its loop is closed through an ideal divider, so at 1 mA it runs three-stage as the regulator does. The random terms come from the same runs with the kit's mismatch and fixed seeds (twenty samples of the amplifier's loop at 27 C and 3.3 V, four of which also run at every supply and temperature for the offset's shape, and twenty dividers), and the output noise from the blocks' `.noise` runs times the noise gain 1 / beta. No parameter is fitted to the whole regulator's output.

The model bench (`lioq/model_bench.py`, bench `model`) makes those runs at each corner, draws 1,000 trimmed samples from the model, and runs the whole regulator through the production trim. It compares the two at the code that the transistors' readings picked, at the two trim readings, at the trimmed code over 1.6 and 3.3 V and -20, 27 and 85 C, and at codes -8 and +7 at the temperature and supply extremes, 15 points in all. A short bench (`model_steps`) takes the trim step and range from the divider's runs alone, and the planted divider fault (XRSP3 drawn at 3.03 um for 3.33 um) is caught by its row.

| corner | model against transistors | trim code, transistors and model | trimmed / untrimmed over 1,000 draws | largest step deviation | output noise (model) |
|---|---|---|---|---|---|
| tt | 1.6 uV | 0, 0 | 0.308 % / 1.26 % | 0.007 mV | 90.1 uVrms |
| slow | 5.5 uV | 0, 0 | 0.316 % / 1.28 % | 0.044 mV | 92.7 uVrms |
| fast | 1.4 uV | 0, 0 | 0.348 % / 1.25 % | 0.071 mV | 92.1 uVrms |

The figures are from the clean-clone run above, and every one but the transistors' code is a model figure. The amplifier gives 59 to 71 % of the output noise power, the divider 27 to 39 % and the reference's 20 kohm source about 2 %; the amplifier's share fell with the larger input pair. The datasheet compares the model's spreads and noise with the transistors.

## Drawn cells

The macro `lioq_ldo` is assembled by `layout/lioq_ldo.tcl`, which reads the nine drawn leaves, places them and draws every wire between them, the shields and the pins, and writes `build/layout/lioq_ldo.gds` and its LEF, `build/layout/lioq_ldo.lef`, from Magic (`make layout`). It is 222 um by 262 um, 58,164 um2 against the budget of 64,000 um2 with the current limit and power-good. power_stage sits on the west edge under the VIN and VOUT pins, with second_stage and error_amp east of it and overshoot along the south edge. enable and bias_gen share the north-west corner, and the divider fills the north-east corner with the signal pins on the east edge. power_good stands in the channel between bias_gen and the divider, beside the divider's PGS pin, and PG runs along a strip over the north edge to its pin on the east edge. The PMOS bias lines (VBP, VBPC, VBPS) run between VIN shields and the NMOS lines (VBN, VBNC) and VREF between VSS shields. ON runs from its line between enable and bias_gen down the west gap on Metal5, over HOLD, into power_stage's east edge, where it gates the V2 clamp. `doc/notes/macro-layout.md` describes the channels and what the first assemblies got wrong.

![lioq_ldo layout](doc/plots/lioq_ldo_layout.png)

| pin | layer | rectangle in the LEF (um) |
|---|---|---|
| VIN | TopMetal2 | 0.0 48.5 to 15.0 87.25 |
| VOUT | TopMetal2 | 17.5 43.5 to 39.0 71.05 |
| VSS | TopMetal2 | 0.0 1.0 to 15.0 37.0 |
| VSNS | Metal2 | 209.1 159.96 to 222.0 160.24 |
| TRIM0 | Metal3 | 194.2 151.96 to 222.0 152.24 |
| TRIM1 | Metal3 | 194.2 140.96 to 222.0 141.24 |
| TRIM2 | Metal3 | 194.2 129.96 to 222.0 130.24 |
| TRIM3 | Metal3 | 194.2 118.96 to 222.0 119.24 |
| VREF | Metal3 | 140.6 106.86 to 222.0 107.14 |
| EN | Metal4 | 122.0 108.45 to 222.0 108.75 |
| PG | Metal3 | 114.6 260.85 to 222.0 261.15 |

The macro's own sign-off, `signoff run signoff/lioq_ldo.toml`, runs DRC, LVS, extraction and the LEF check on the top cell, and the load step and the no-load current on the extracted macro.

Each leaf is drawn by its own Magic script in `layout/` from the kit's device generators and has its own sign-off, `signoff run signoff/CELL.toml`, with DRC in the kit's KLayout deck, LVS, extraction and a row on the cell alone. The datasheet's section Drawn cells gives the macro's power paths and wiring and, for each cell, its floorplan, matching, own row and planted fault.

## Running it

Two commands do all the set-up and the work. The first runs the main job, the whole sign-off of every configuration in `signoff/`. The second runs the tests: pytest, then the whole sign-off, then it prints the open items in `signoff/pending` and the CPU and wall time of each sign-off run. CI (`.ci/run`) calls the second. After each configuration it also prints the ten benches that took the most time in that run, from the times of their run folders, with the Newton iterations and accepted time points that ngspice's own counts (`rusage all` at the end of every deck) give for each, and `.ci/run` ends with the regulator's sums. The clean-clone `.ci/run` of commit d987ccc, with an empty HOME and nothing else running on this machine's 8 cores, printed 8,884 CPU-s in 1,500 s of wall time, the regulator's configuration 3,352,782 Newton iterations, 90,958 more than that of commit ecc74d9, most of them the load step's runs at the supply and temperature ends. Run one after the other, commit 60491ec with the counts added printed 7,778 CPU-s and 4,398,293 iterations and commit 9905a86 7,840 CPU-s (101 %) and 3,189,310 iterations (72.5 %), against the bound of two thirds of each, so the item stands in `signoff/pending`. `doc/notes/cpu-time.md` gives the cut bench by bench, what was tried, and the rule that every bench added later is paid by a cut of the same count.

```
make signoff
make test
```

Both start with `make setup`, which makes a virtual environment in `build/venv` with `python3 -m venv` and installs `requirements.txt` into it. pytest, the curves and the command benches of the sign-off run from that environment, and `make clean` removes it with the rest of `build`.

The regulator's rows simulate each drawn cell from its extracted netlist with the fingers of each transistor merged into one device, which `make extracted` writes into `build/extracted` after `make layout` (`doc/notes/cpu-time.md`). A planted fault that patches one leaf rebuilds that leaf alone in the copy of the build that the fault runs in, with `make cell CELL=NAME` (its layout) or `make cell-extracted CELL=NAME` (its layout and merged netlist). While designing, one bench runs at one corner with `make bench BENCH=loop CORNER=fast` (that is `signoff sim signoff/lioq.toml loop --corner fast`). `make plots` draws the layout pictures and the datasheet's curves, running the `signoff sim` commands that each caption names into `build/plots`, which took 3,408 CPU-s of runs in its last use, two at a time, with the three wake runs among them.

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`), and ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in `signoff/pending`, and each of those rows says why.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, the top `lioq_ldo.spice`, and `top_wiring.spice`, the capacitance of the nets between blocks in the drawn macro, which `make layout` generates and the top and the loop bench include |
| benches/ | ngspice decks, one a locked row group, with `fixture.inc` and the regulation check `alive.inc`; `dev/` holds the blocks' own first benches, `blocks/` the bench of each drawn block's one row, and `macro/` the extracted macro's benches with their own fixture |
| lioq/ | `trim.py`, the production trim, `trim_bench.py`, the trim command bench, `model.py`, the error model, `model_bench.py`, its command bench, and `offset_budget.py`, the error amplifier's offset by device group (an analysis command, not part of the sign-off) |
| signoff/ | the regulator's configuration, one for each drawn cell, the macro's (`lioq_ldo.toml`), the locked limits (a copy) and the open items |
| tests/ | pytest, with the inputs it writes in `tests/cases/`, and the planted faults in `tests/faults/` |
| layout/ | the Magic scripts of the nine drawn cells and of the macro (`lioq_ldo.tcl`), `draw.tcl` with the drawing procedures that they source, `path_resistance.tcl`, which counts the resistance and current density of a power path for the power_stage and macro scripts, `top_wiring.py`, which writes the wiring include from the macro's extraction, `merge_fingers.py`, which merges the fingers of each transistor in a drawn cell's extracted netlist into one device for the regulator's rows (`make extracted`), `rhigh_marks.py`, which adds nSD and EXTBlock over the rhigh bodies of a GDS that Magic wrote, and `plot_layout.py`, which draws a built GDS to a PNG |
| doc/ | datasheet, design review table, notes on design failures in `doc/notes/`, `plot_curves.py`, which draws the datasheet's curves, and the curves and layout pictures in `doc/plots/` |

The trim uses only the standard library. The error model needs numpy and scipy, the tests pytest and the curves matplotlib (`requirements.txt`). These go into the virtual environment because Debian's own python3 refuses a system-wide `pip install` (PEP 668), and `.ci/run` installs Debian's python3-venv where `python3 -m venv` can't run.
