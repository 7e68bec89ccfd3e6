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

Each block is one hand-written subcircuit in `cells/`, and `cells/lioq_ldo.spice` connects them. Only sg13_hv MOS, rhigh and cap_cmim are used, and the nodes that matter carry estimated wire loads.

| cell | contents |
|---|---|
| bias_gen | rhigh-degenerated beta-multiplier, 100 nA per unit branch, cascode bias lines, capacitive start-up |
| error_amp | PMOS-input folded cascode with a plain PMOS mirror. A 1:80 copy of MSP, with a ceiling near 1.2 uA, adds four times its current to the tail and six times to each folding sink, so the input pair and the cascodes scale with the load. Cc of 1.26 pF runs from VOUT to the folding node, and Cm1 of 0.22 pF from V1 to VOUT. Drawn, see below |
| second_stage | 1:80 copy of MSP into a 1:2 NMOS mirror that pulls V2 against a 10 uA PMOS source, which puts I_th near 400 uA at tt by hand calculation (80 x 10 uA / 2), and a 4 pF Miller capacitor from V2 to VOUT. Drawn, see below |
| power_stage | MSP 80u/0.4u and MP 700u/0.4u |
| overshoot | pull-down on VOUT with its gate coupled by 2 pF and biased through 5 Mohm from its own diode; a discharge device turned on by a current comparator once MSP carries under about 0.7 uA |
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

The datasheet (`doc/datasheet.rst`) gives the trim range and the reason VSNS has no internal tie.

## Results

Every figure below comes from one whole sign-off run, `signoff run signoff/lioq.toml`, made by `.ci/run` on a clean clone (685 s on 8 cores). All of them are from the schematic, with estimated wire loads, because no block had been drawn when that run was made. The verdict of that run was SIGNOFF OPEN: 12 of the 14 binding rows are met, and the two that are not stand in `signoff/pending`.

| row | limit | worst | where | status |
|---|---|---|---|---|
| no-load input current, divider included | at most 4 uA | 2.80 uA | tt | met |
| output error at code 0, 0, 1 and 10 mA, typical | at most 3.5 % | 0.064 % | tt | met |
| output error at code 0, 0, 1 and 10 mA | at most 3.5 % | 0.132 % | fast | met |
| phase margin at the sense pin, 48 points a corner set | at least 45 deg | 59.3 deg | fast, 100 pF, no load, 3.3 V | met |
| undershoot, 0 to 10 mA in 1 us, 100 pF | at most 250 mV | 200 mV | slow | met |
| overshoot, 10 to 0 mA in 1 us, 100 pF | at most 200 mV | 139 mV | slow | met |
| settling to 1 % after either edge | at most 10 us | 4.9 us | slow | met |
| output at 1.6 V against 3.3 V, 10 mA, -20 C | at most 1 % | 0.024 % | slow | met |
| start-up to 2 % after a 10 us ramp | at most 50 us | 16.9 us | slow | met |
| bias start-up to 10 % | at most 50 us | 18.0 us | tt | met |
| trimmed accuracy at 1 mA, 20 mismatch samples a corner | at most 1.5 % | 0.43 % | slow, sample 20 | met |
| untrimmed spread beside it (stretch) | no limit | 0.03 to 2.19 % | 60 samples | measured |
| model against transistors, trimmed VOUT | at most 5 mV | none | | not built yet, pending |
| model trimmed accuracy over 1,000 draws (stretch) | at most 0.8 % | none | | not built yet |
| output noise, 10 Hz to 100 kHz, 1 mA, 100 pF (stretch) | at most 150 uVrms | 207 uVrms | fast | missed |
| all loops, probe at V1 (project row) | at least 45 deg | 17.6 deg | slow, 0 pF, 0.1 mA, 3.3 V | missed, pending |
| rebound after a small load step (project row) | at most 25 % | 15.8 % | fast, 100 pF, 1 mA, 1.6 V | met |

The same run printed these figures beside the rows: gain margin 24.1 to 39.7 dB, unity-gain frequency 70 kHz to 1.48 MHz, start-up peak 1.21 to 1.24 V, and the pull-down gate within 0.11 mV of its bias at the end of start-up.

The all-loop margin is short only at 0 pF and 0.1 mA (17.6 to 28.0 deg over the corners), where the cascode loop has only the parasitic capacitance of the rail. `doc/notes/loop-damping.md` gives the analysis and three attempts. The noise figure misses its stretch goal. No breakdown of the noise by device has been run yet, so its main source is not known.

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

`error_amp` is drawn by `layout/error_amp.tcl` in the same way. The cell is 100.6 um by 47.6 um (4,789 um2), and Cc and Cm1 take a quarter of it. Each matched group is one to three rows of generator units in its own guard ring, with a dummy at both ends of every row. The input pair and the static sinks are cross-quads, the dynamic sinks and their copy mirror lie in three rows that are point-symmetric about the diode XMnd, and the cascodes, the PMOS loads and the tail mirror are in the order a b b a. The script stops with an error if the centroids of a group's devices do not coincide. The layout's lessons are in `doc/notes/error-amp-layout.md`.

![error_amp layout](doc/plots/error_amp_layout.png)

Its own sign-off, `signoff run signoff/error_amp.toml`, ended in SIGNOFF OPEN: no DRC violation, an LVS match, 351.5 fF of extracted wiring capacitance, and one open row. That row is the open-loop DC gain from VREF to V1 with V1 on the MSP gate, VOUT held at 1.2 V, MSP at 1.1 uA and the bias from ideal 100 nA unit currents. It is bounded at 60 dB, and the extracted cell misses it at tt and fast, because the plain PMOS mirror's output conductance sets the gain (`doc/notes/error-amp-gain.md`).

| corner | DC gain | unity-gain frequency |
|---|---|---|
| tt, 3.3 V, 27 C | 59.6 dB | 870 kHz |
| slow, 1.6 V, -20 C | 65.2 dB | 759 kHz |
| fast, 3.3 V, 85 C | 53.9 dB | 858 kHz |

Two points of the loop bench (`signoff sim signoff/lioq.toml loop`) were run with both drawn cells extracted and on the schematic, which no longer has estimated wire loads on the error amplifier. The margins agree within 1 deg. After the small load step the extracted cells ring by 9.5 %, while the schematic's ring is below the bench's resolution, so its figure of 2.5 % is only a bound.

| point | figure | extracted | schematic |
|---|---|---|---|
| fast, no load, 100 pF, 3.3 V | phase margin | 56.6 deg | 56.5 deg |
| slow, 0.1 mA, 0 pF, 3.3 V | all-loop margin | 65.0 deg | 64.0 deg |
| slow, 0.1 mA, 0 pF, 3.3 V | ring after a small step | 9.5 % | under 2.5 % |

## Running it

Two commands do all the set-up and the work. The first runs the main job, the whole sign-off of every configuration in `signoff/`. The second runs the tests: pytest, then the whole sign-off, then it prints the open items in `signoff/pending` and the wall time of each sign-off run. CI (`.ci/run`) calls the second.

```
make signoff
make test
```

While designing, one bench runs at one corner with `make bench BENCH=loop CORNER=fast` (that is `signoff sim signoff/lioq.toml loop --corner fast`).

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`), and ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on items listed in `signoff/pending`, and each of those rows says why.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one subcircuit a file, and the top `lioq_ldo.spice` |
| benches/ | ngspice decks, one a locked row group, with `fixture.inc` and the regulation check `alive.inc`; `dev/` holds the blocks' own first benches, and `blocks/` the benches of the drawn blocks' own sign-off |
| lioq/ | `trim.py`, the production trim, and `trim_bench.py`, the trim command bench |
| signoff/ | the configuration, the locked limits (a copy) and the open items |
| tests/ | pytest, with the inputs it writes in `tests/cases/`, and the planted faults in `tests/faults/` |
| layout/ | the Magic script of each drawn cell, and `plot_layout.py`, which draws a built GDS to a PNG |
| doc/ | datasheet, design review table, notes on design failures in `doc/notes/`, and the layout picture in `doc/plots/` |

The Python code uses only the standard library, and the tests need pytest (`requirements.txt`).
