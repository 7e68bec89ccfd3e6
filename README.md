# Lioq

Lioq is an output-capacitorless LDO hard macro in IHP SG13G2. It takes 1.6 to 3.3 V from a single cell and gives a trimmed 1.2 V rail for the always-on digital domain of a wearable patch, from no load to 10 mA, with at most 100 pF on the rail and no external capacitor. Its main figure is the no-load input current, at most 4 uA with the divider included.

The design uses adaptive power transistors, after the paper of S. S. Chong and P. K. Chan on a 0.9 uA output-capacitorless LDO regulator with adaptive power transistors (IEEE Transactions on Circuits and Systems I, vol. 60, no. 4, 2013, sections II and III). A small sub-power PMOS (MSP) carries light loads in a two-stage loop. Above a threshold current (about 400 uA at tt by hand calculation, 267 uA in the extracted stage's own bench) a non-inverting second stage wakes the main power PMOS (MP), and the loop becomes three-stage. The error amplifier takes extra current from a copy of the MSP current, so it is fast under load and frugal at rest.

```
VIN ──┬────────────────┬─────────────────────┬────────────────────────┐
      │                │                     │                        │
 ┌────┴─────┐ VBP,VBN  ┌┴───────────────┐ V1  ┌┴──────────────┐ V2  ┌───┴────────┐
 │ bias_gen ├────────►│ error_amp       ├──┬─►│ second_stage  ├────►│ MP         │
 │ +start-up│ VBNC     │ folded cascode  │  │  └──────┬────────┘     │ power_stage│
 └──────────┘          │ dynamic bias    │  └─────────┼─────────────►│ MSP        │
              VREF ───►│ Cc to VOUT      │◄──── VOUT ─┴── Cm ──┐     └─────┬──────┘
                       └───────▲─────────┘                     │           │
                           VFB │    V1 ──►┌───────────┐        ├───────────┘
              ┌────────────────┴────────┐ │ overshoot ├────────┤
 TRIM[3:0] ──►│ feedback_divider        │ └───────────┘        │
              │ rhigh string, 16 taps   │◄──── VSNS ───────────┘ (tied at the load)
              └─────────────────────────┘
```

## Blocks

Each block is one hand-written subcircuit in `cells/`, and `cells/lioq_ldo.spice` connects them. Only sg13_hv MOS, rhigh and cap_cmim are used. The drawn core (error_amp and second_stage) is simulated from its extracted netlists, and in the other blocks the nodes that matter carry estimated wire loads.

| cell | contents |
|---|---|
| bias_gen | rhigh-degenerated beta-multiplier, 100 nA per unit branch, cascode bias lines that follow a fast fall of VIN, capacitive start-up through diodes, a dead-state detector that works at DC and reads a copy of the reference current taken through the same cascodes, separate lines for the error amplifier and the V2 pull-up, a hold on V1 and V2 while VIN is short of the amplifier's headroom, or while the bias is dead and VOUT is still down, and clamps that hold every line at a rail while EN is low |
| error_amp | PMOS-input folded cascode with a plain PMOS mirror. A 1:80 copy of MSP, with a ceiling near 1.2 uA, adds four times its current to the tail and six times to each folding sink, so the input pair and the cascodes scale with the load. Cc of 1.54 pF runs from VOUT to the folding node, and a direct Miller capacitor of 0.24 pF from V1 to VOUT damps the cascode loop at light load. Drawn |
| second_stage | 1:80 copy of MSP into a 1:2 NMOS mirror that pulls V2 against a 10 uA PMOS source, which puts I_th near 400 uA at tt by hand calculation (80 x 10 uA / 2), and a 4 pF Miller capacitor from V2 to VOUT. Drawn, see below |
| power_stage | MSP 80u/0.4u and MP 700u/0.4u |
| overshoot | pull-down on VOUT with its gate coupled by 2 pF and biased through 5 Mohm from its own diode; a discharge device turned on by a current comparator once MSP carries under about 0.7 uA; both gates clamped to VSS while EN is low |
| enable | EN threshold set by an NMOS against a current-limited PMOS pull-up, with hysteresis from a second pull-up added while off, on and off lines at VIN levels, and, only while off, a weak pull-down on EN and a 10 kohm rhigh pull-down on VOUT |
| feedback_divider | 1.2 Mohm rhigh string with 16 taps graded for equal output steps, a binary tree of NMOS switches, and four level shifters from the 1.2 V domain |

## Pins

| pin | type | description |
|---|---|---|
| VIN | supply | 1.6 to 3.3 V |
| VSS | ground | |
| VOUT | output | 1.2 V, 0 to 10 mA, 0 to 100 pF |
| VSNS | input | feedback sense, tied to VOUT at the load |
| VREF | input | 0.5 V reference, sees only a gate |
| TRIM0 to TRIM3 | input | trim code in two's complement, levels of the 1.2 V domain, 0000 nominal, one step +0.5 % |
| EN | input | enable, active high, on at 0.9 V and above and off at 0.4 V and below, a gate input that may sit above VIN, driven or tied |

The datasheet (`doc/datasheet.rst`) gives the trim range and the reason VSNS has no internal tie.

## Power-down

EN low puts Lioq into the dead state that its restart already handles. Every bias line is clamped to a rail, the dead-state detector is held at VSS, the hold keeps V1 and V2 at VIN so that both pass devices are off, and VOUT is pulled to VSS through about 10 kohm. Only the detector's reference stack keeps running, because a switch in it would upset the detector for hundreds of microseconds after a wake. When EN rises, the clamps let go, the detector finds the bias dead and injects, and the regulator comes up as after the release of a dead bias with VIN steady. The TRIM pins read 0000 while the 1.2 V domain is down, so the output comes up at code 0 and takes its trimmed code when that domain writes it again.

The datasheet's sections Power-down and Application notes give the level of every node with EN low, the wake-up figures, the load that the VOUT pull-down puts on a source that holds VOUT up, and why EN must be driven or tied.

![wake-up after 1 ms off](doc/plots/wake.png)

EN, VOUT and the reference across the degeneration resistor as EN rises to 0.9 V in 1 us after 1 ms off, at 10 mA with 100 pF, at tt, slow and fast (`signoff sim signoff/lioq.toml wake` with `--corner tt`, `--corner slow` and `--corner fast`, error_amp and second_stage extracted, the other blocks as schematics), drawn by `make plots`.

## Results

The table is the one that `signoff run signoff/lioq.toml` wrote to `build/signoff/lioq/spec/table.md` in the `.ci/run` on a clean clone of commit 4b3037a (error_amp and second_stage extracted, capacitance only; bias_gen, power_stage, overshoot and feedback_divider as schematics with estimated wire loads; signoff labels every row "on the schematic" because part of the netlist is). That run ended with exit 0, in SIGNOFF PASS for error_amp and second_stage and in SIGNOFF OPEN for the regulator, whose only miss is the project's row on the lowest output after a 1 us supply fall at no load (pending, see below). It took 1,333 s of wall time on 8 cores, 1,290 s of them in the regulator's sign-off, and 10,033 CPU-s (9,963 s user, 70 s system).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input current at no load, divider included, at 3.3 V and 27 C, taken from a settled transient | at most 4 | 3.0545 | uA | tt | 3.0545 | 3.0545 | met on the schematic |
| worst output error against 1.2 V at trim code 0, loads of 0, 1 and 10 mA; within the trim range | at most 3.5 | 0.070917 | % | tt | 0.070917 | 0.070917 | met on the schematic |
| worst output error against 1.2 V at trim code 0, loads of 0, 1 and 10 mA; within the trim range | at most 3.5 | 0.12742 | % | fast | 0.02925 | 0.12742 | met on the schematic |
| loop broken at the sense pin, at 0, 0.1, 1 and 10 mA, 0 and 100 pF, at both ends of the supply | at least 45 | 60.03 | deg | fast cload=100p iload=0 vdd=3.3 | 60.03 | 88.638 | met on the schematic |
| 0 to 10 mA in 1 us with 100 pF, drop below the output before the edge | at most 250 | 235.61 | mV | slow | 217.89 | 235.61 | met on the schematic |
| 10 to 0 mA in 1 us with 100 pF, rise above the output before the edge | at most 200 | 154.23 | mV | slow | 94.908 | 154.23 | met on the schematic |
| from the start of either edge until the output stays within 1% of its final value | at most 10 | 4.9003 | us | slow | 2.3126 | 4.9003 | met on the schematic |
| output at 1.6 V and 10 mA against the output at 3.3 V and 10 mA, at -20 C | at most 1 | 0.018409 | % | slow | 0.018409 | 0.018409 | met on the schematic |
| from the start of a 10 us supply ramp, no load, 100 pF, until the output stays within 2% of final | at most 50 | 28.898 | us | slow | 8.9259 | 28.898 | met on the schematic |
| from the start of the same ramp until the bias generator's reference current stays within 10% of final | at most 50 | 16.805 | us | slow | 11.821 | 16.805 | met on the schematic |
| output at 1 mA against 1.2 V after one trim at 27 C, over 1.6 to 3.3 V and -20 to 85 C | at most 1.5 | 0.35535 | % | slow sample 7 | 0.056318 | 0.35535 | met on the schematic |
| reported beside the trimmed accuracy: the same conditions at trim code 0; no limit | no limit | 0.95152 | % | tt sample 1 | 0.056387 | 2.8312 | measured on the schematic (stretch) |
| trimmed output voltage, model against transistors | at most 5 | 0.0055819 | mV | fast | 0.0046067 | 0.0055819 | met on the schematic |
| worst trimmed error across 1,000 model draws | at most 0.8 | 0.4282 | % | slow | 0.38122 | 0.4282 | met on the schematic (stretch) |
| output noise from 10 Hz to 100 kHz, from .noise, at 1 mA and 100 pF | at most 150 | 201.11 | uVrms | fast | 173.5 | 201.11 | missed on the schematic (stretch) |
| every loop at once, broken by a probe at V1 between the error amplifier and the stages it drives | at least 45 | 60.913 | deg | tt cload=0 iload=0 vdd=3.3 | 60.913 | 118.49 | met on the schematic |
| ring of the fastest loop mode after a 5 % load step with a 0.5 ns edge, each swing in percent of the one before, which is the overshoot of the matching second-order step | at most 25 | 24.121 | % | slow cload=0 iload=0 vdd=3.3 | 1.7775 | 24.121 | met on the schematic |
| input current at no load over 20 fixed-seed mismatch samples, every sample held to the limit | at most 4 | 3.2909 | uA | tt sample 9 | 2.8496 | 3.2909 | met on the schematic |
| input current at no load at the slow and fast corners, printed for integrators; the specification sets no limit there | no limit | 1.8561 | uA | slow | 1.8561 | 5.5461 | measured on the schematic (stretch) |
| largest excursion of the reference across the degeneration resistor during the 0 to 10 mA step and back, in percent of its settled value | at most 2 | 0.94156 | % | slow | 0.76147 | 0.94156 | met on the schematic |
| highest output during the 10 us supply ramp and after it, 10 % above nominal | at most 1.32 | 1.2695 | V | fast | 1.2111 | 1.2695 | met on the schematic |
| highest output of either copy, at no load and at 10 mA, through start-up and a fall of VIN from 3.3 to 1.6 V in 10 us | at most 1.32 | 1.2706 | V | fast | 1.2155 | 1.2706 | met on the schematic |
| from the start of the fall until both outputs stay within 2 % of their final values; printed only if both regulate afterwards | at most 50 | 10.954 | us | slow | 4.9485 | 10.954 | met on the schematic |
| highest output after the bias is released from its dead state with VIN already steady | at most 1.32 | 1.2522 | V | fast | 1.2111 | 1.2522 | met on the schematic |
| from the release of the dead bias, with VIN steady and no capacitive kick, until the output stays within 2 % of final | at most 50 | 30.79 | us | slow | 13.148 | 30.79 | met on the schematic |
| highest output during a supply ramp from 0 V in 1 ms and in 100 ms, no load, 100 pF | at most 1.32 | 1.23 | V | fast tramp=1m | 1.2098 | 1.23 | met on the schematic |
| from VIN reaching the low end of the supply range during the ramp until the output stays within 2 % of final, zero where it is in the band by then | at most 50 | 0 | us | tt tramp=1m | 0 | 0 | met on the schematic |
| reference across the degeneration resistor 200 us after VIN falls from 3.3 V to vfall in 1 us, against its value before the fall | at most 10 | 0.312 | % | slow iload=0 vfall=1.6 | 0.14684 | 0.312 | met on the schematic |
| output against 1.2 V 200 us after the same fall | at most 2 | 0.10433 | % | fast iload=10m vfall=1.6 | 0.023917 | 0.10433 | met on the schematic |
| highest output through start-up and the same fall, 10 % above nominal | at most 1.32 | 1.2695 | V | fast iload=0 vfall=2.0 | 1.2157 | 1.2695 | met on the schematic |
| lowest output after the same fall | at least 1.1 | 0.95494 | V | slow iload=0 vfall=1.6 | 0.95494 | 1.1792 | missed on the schematic |
| time the output spends outside 2 % of 1.2 V after the same fall | at most 10 | 6.1524 | us | slow iload=0 vfall=1.6 | 0.27874 | 6.1524 | met on the schematic |
| highest output while VIN falls from 3.3 to 2.0 V in 1 us and rises back in 1 us, 10 % above nominal | at most 1.32 | 1.3171 | V | slow iload=0 | 1.2351 | 1.3171 | met on the schematic |
| error model: largest deviation of any trim step from 0.5 % of 1.2 V (6.000 mV), from the divider's own runs at every code at -20, 27 and 85 C | at most 0.3 | 0.070846 | mV | fast | 0.0072836 | 0.070846 | met on the schematic |
| error model: reported beside its trimmed accuracy, the worst error at trim code 0 across the same 1,000 draws; no limit | no limit | 2.9145 | % | tt | 2.9099 | 2.9482 | measured on the schematic (stretch) |
| error model: output noise from 10 Hz to 100 kHz at 1 mA, from the amplifier's and the divider's own .noise runs and the noise gain | at most 150 | 201.26 | uVrms | fast | 173.5 | 201.26 | missed on the schematic (stretch) |

The rows "trimmed output voltage, model against transistors", "worst trimmed error across 1,000 model draws" and the three rows whose text begins with "error model" are figures of the error model (below); the agreement row compares it with the transistors. Every other row is from the transistors.

Rows of the project's own: all-loop margin, ring after a small load step, no-load current over 20 mismatch samples and at slow and fast, reference excursion during the load step, the peaks and recovery times of the supply ramp, the supply fall, the dead start and the slow ramps, the fast supply fall, the line transient, and the model's trim step, untrimmed spread and noise. Two items stand in `signoff/pending`. After a 1 us fall of VIN to 1.6 V at no load the output dips to 0.955 V at slow for a few microseconds, against the row's 1.1 V, after three recorded attempts (`doc/notes/fast-fall-dip.md`). The whole run took 10,033 CPU-s against the target of 10,000 (`doc/notes/cpu-time.md`). The thinnest margins are the ring at slow, no load, 0 pF, 3.3 V (24.1 % against 25 %), the line transient's peak at slow and no load (1.317 V against 1.32 V) and the undershoot at slow (235.6 mV against 250 mV).

The power-down rows came after that run and are not in the table. The enable cell's four rows were run on their own, with `signoff sim signoff/lioq.toml enable` at tt, slow and fast and `--at vdd=1.6,3.3`, on the cell's schematic, and every one is within its limit. The rising threshold lies between 0.500 and 0.857 V (at most 0.9 V), the falling threshold between 0.436 and 0.760 V (at least 0.4 V), the hysteresis between 63.8 and 97.2 mV (at least 50 mV), and the cell's current with EN high between 3.42 and 27.45 nA (at most 50 nA). They are not signed off until a whole `signoff run` includes them. The wake rows gave (FIGURE: wake_settling and wake_peak, worst of each with its corner, and the run that gave them) against 50 us and 1.32 V. The shutdown rows gave (FIGURE: shutdown_current at tt, shutdown_current_corners at slow and fast, and shutdown_output worst with its corner, from the same run) against 20 nA at tt, no limit at slow and fast, and 0.1 V.

## Error model

The error model (`lioq/model.py`) predicts the output from the blocks' own runs at one corner:

```
VOUT(code, T, VIN) = (VREF + Vos(T, VIN)) / beta(code, T)
```

beta is the divider's ratio V(VFB)/V(VSNS), from a DC sweep of the divider alone at every code and at -20, 27 and 85 C. Vos is the error amplifier's input offset, from the amplifier with its bias generator and with the second stage, the power stage and the overshoot network as its load carrying 1 mA, at the three temperatures and at 1.6 and 3.3 V. Its loop is closed through an ideal divider, so at 1 mA it runs three-stage as the regulator does. The random terms come from the same runs with the kit's mismatch and fixed seeds (four samples of the amplifier's loop, twenty dividers), and the output noise from the blocks' `.noise` runs times the noise gain 1 / beta. No parameter is fitted to the whole regulator's output.

The model bench (`lioq/model_bench.py`, bench `model`) makes those runs at each corner, draws 1,000 trimmed samples from the model, and runs the whole regulator through the production trim. It compares the two at the code that the transistors' readings picked, at the two trim readings, at the trimmed code over 1.6 and 3.3 V and -20, 27 and 85 C, and at codes -8 and +7 at the temperature and supply extremes, 15 points in all. A short bench (`model_steps`) takes the trim step and range from the divider's runs alone, and the planted divider fault (XRSP3 drawn at 3.03 um for 3.33 um) is caught by its row.

| corner | model against transistors | trim code, transistors and model | trimmed / untrimmed over 1,000 draws | largest step deviation | output noise (model) |
|---|---|---|---|---|---|
| tt | 5.1 uV | 0, 0 | 0.381 % / 2.91 % | 0.007 mV | 178.6 uVrms |
| slow | 4.6 uV | 0, 0 | 0.428 % / 2.91 % | 0.044 mV | 173.5 uVrms |
| fast | 5.6 uV | 0, 0 | 0.383 % / 2.95 % | 0.071 mV | 201.3 uVrms |

The figures are from the clean-clone run above, and every one but the transistors' code is a model figure. The amplifier gives 88 to 94 % of the output noise power, the divider 6 to 11 % and the reference's 20 kohm source about 0.6 %. The datasheet compares the model's spreads and noise with the transistors.

## Drawn cells

`second_stage` is drawn by `layout/second_stage.tcl`, a Magic script that places the kit's device generators and wires them (`make layout` builds `build/layout/second_stage.gds`). The cell is 55.6 um by 76.6 um (4,259 um2), and the Miller capacitor, four 26 um by 26 um cap_cmim units, takes two thirds of it. The NMOS mirror is common-centroid with dummies in the order dummy, XMo, XMd, XMo, dummy, and the script stops with an error if the centroids of XMo and XMd do not coincide. XMc shares the ntap ring of XMs.

![second_stage layout](doc/plots/second_stage_layout.png)

The picture is drawn by `make plots` from the built GDS. The block has its own sign-off, `signoff run signoff/second_stage.toml`, which ended in SIGNOFF PASS: no DRC violation in the kit's KLayout deck, an LVS match of 9 devices and 6 ports, 136.9 fF of extracted wiring capacitance, and the planted fault (V2 shorted to the capacitor's bottom plate) caught by LVS. Its one row is the wake-up threshold, the MSP current at which MP carries a tenth of it, with VOUT held at 1.2 V and the stage biased from an ideal 100 nA unit current. The figures are from the extracted cell.

| corner | I_th | V2 at I_th |
|---|---|---|
| tt, 3.3 V, 27 C | 266.8 uA | 2.83 V |
| slow, 1.6 V, -20 C | 315.1 uA | 0.96 V |
| fast, 3.3 V, 85 C | 264.9 uA | 2.96 V |

The row is bounded to 100 uA to 1 mA at every corner. The regulator's benches now simulate the extracted cell. At tt, 10 mA, 100 pF and 3.3 V the loop bench (`signoff sim signoff/lioq.toml loop`) gave a phase margin of 83.1 deg and an all-loop margin of 65.3 deg on it, against 83.1 deg and 65.5 deg on the schematic.

`error_amp` is drawn by `layout/error_amp.tcl` in the same way. The cell is 106.9 um by 47.6 um (5,088 um2), and Cc (one 35.3 um by 29 um cap_cmim, 1.54 pF) and Cm1 (12.5 um by 12.5 um, 0.24 pF) take a quarter of it. Each matched group is one to three rows of generator units in its own guard ring, with a dummy at both ends of every row. The input pair and the static sinks are cross-quads, the dynamic sinks and their copy mirror lie in three rows that are point-symmetric about the diode XMnd, and the cascodes, the PMOS loads and the tail mirror are in the order a b b a. The script stops with an error if the centroids of a group's devices do not coincide. The layout's lessons are in `doc/notes/error-amp-layout.md`.

![error_amp layout](doc/plots/error_amp_layout.png)

Its own sign-off, `signoff run signoff/error_amp.toml`, ended in SIGNOFF PASS in the CI run named below: no DRC violation in the kit's KLayout deck, an LVS match and 353.8 fF of extracted wiring capacitance. Its row is the open-loop DC gain from VREF to V1 with V1 on the MSP gate, VOUT held at 1.2 V, MSP at 1.1 uA and the bias from ideal 100 nA unit currents. It is bounded at 50 dB from the plan's systematic-error budget, and a stretch row keeps the first target of 60 dB, which the extracted cell misses at tt and fast because the plain PMOS mirror's output conductance sets the gain (`doc/notes/error-amp-gain.md`).

| corner | DC gain, extracted |
|---|---|
| tt, 3.3 V, 27 C | 59.6 dB |
| slow, 1.6 V, -20 C | 65.2 dB |
| fast, 3.3 V, 85 C | 53.9 dB |

## Running it

Two commands do all the set-up and the work. The first runs the main job, the whole sign-off of every configuration in `signoff/`. The second runs the tests: pytest, then the whole sign-off, then it prints the open items in `signoff/pending` and the wall time of each sign-off run. CI (`.ci/run`) calls the second.

```
make signoff
make test
```

Both start with `make setup`, which makes a virtual environment in `build/venv` with `python3 -m venv` and installs `requirements.txt` into it. pytest, the curves and the command benches of the sign-off run from that environment, and `make clean` removes it with the rest of `build`.

While designing, one bench runs at one corner with `make bench BENCH=loop CORNER=fast` (that is `signoff sim signoff/lioq.toml loop --corner fast`). `make plots` draws the layout pictures and the datasheet's curves, running the `signoff sim` commands that each caption names into `build/plots`, which takes (FIGURE: CPU time that plot_curves prints at the end of make plots, with the three wake runs) on two cores.

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`), and ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in `signoff/pending`, and each of those rows says why.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, and the top `lioq_ldo.spice` |
| benches/ | ngspice decks, one a locked row group, with `fixture.inc` and the regulation check `alive.inc`; `dev/` holds the blocks' own first benches, and `blocks/` the benches of the drawn blocks' own sign-off |
| lioq/ | `trim.py`, the production trim, `trim_bench.py`, the trim command bench, `model.py`, the error model, and `model_bench.py`, its command bench |
| signoff/ | the configuration, the locked limits (a copy) and the open items |
| tests/ | pytest, with the inputs it writes in `tests/cases/`, and the planted faults in `tests/faults/` |
| layout/ | the Magic script of each drawn cell, `draw.tcl` with the drawing procedures that both scripts source, and `plot_layout.py`, which draws a built GDS to a PNG |
| doc/ | datasheet, design review table, notes on design failures in `doc/notes/`, `plot_curves.py`, which draws the datasheet's curves, and the curves and layout pictures in `doc/plots/` |

The trim uses only the standard library. The error model needs numpy and scipy, the tests pytest and the curves matplotlib (`requirements.txt`). These go into the virtual environment because Debian's own python3 refuses a system-wide `pip install` (PEP 668), and `.ci/run` installs Debian's python3-venv where `python3 -m venv` can't run.
