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
| bias_gen | rhigh-degenerated beta-multiplier, 100 nA per unit branch, cascode bias lines, capacitive start-up through diodes, a dead-state detector that works at DC, separate lines for the error amplifier and the V2 pull-up, and a hold on V1 and V2 while the bias is dead and until VIN gives the amplifier its headroom |
| error_amp | PMOS-input folded cascode with a plain PMOS mirror. A 1:80 copy of MSP, with a ceiling near 1.2 uA, adds four times its current to the tail and six times to each folding sink, so the input pair and the cascodes scale with the load. Cc of 1.54 pF runs from VOUT to the folding node, and a direct Miller capacitor of 0.24 pF from V1 to VOUT damps the cascode loop at light load. Drawn |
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

No whole sign-off of the final design has finished yet. The last `.ci/run` on a clean clone was stopped after 35 minutes in the trim bench, whose operating-point transients now stop with 'Timestep too small' on their first settings and retry, so a sample takes about 14 minutes (see `signoff/pending`).

The table comes from the last whole run of the regulator's rows, the clean run that `signoff run signoff/lioq.toml --only faults` makes, on the extracted error_amp and second_stage with the other blocks as schematics. It was made before the bias generator got its dead-state detector, its separate lines and the hold on V1 and V2, and before the loop bench's operating-point transient became 150 us. In that run one loop point (slow, 0 pF, no load, 1.6 V) printed nothing because the pull-down gate was 10.9 mV off its bias, so its three loop rows were not judged there. The planted pull-down fault was caught in the same command.

| row | limit | worst | where | status |
|---|---|---|---|---|
| no-load input current, divider included | at most 4 uA | 2.78 uA | tt | met |
| the same over 20 mismatch samples (project row) | at most 4 uA | 3.25 uA | tt sample 12 | met |
| the same at slow and fast (stretch) | no limit | 1.71 to 5.01 uA | slow to fast | measured |
| output error at code 0, 0, 1 and 10 mA, typical | at most 3.5 % | 0.071 % | tt | met |
| output error at code 0, 0, 1 and 10 mA | at most 3.5 % | 0.13 % | fast | met |
| phase margin at the sense pin, 16 points a corner | at least 45 deg | 60.8 deg (47 of 48 points) | fast, 100 pF, no load, 3.3 V | met where measured; one point voided |
| undershoot, 0 to 10 mA in 1 us, 100 pF | at most 250 mV | 229 mV | slow | met |
| overshoot, 10 to 0 mA in 1 us, 100 pF | at most 200 mV | 151 mV | slow | met |
| settling to 1 % after either edge | at most 10 us | 6 us | slow | met |
| output at 1.6 V against 3.3 V, 10 mA, -20 C | at most 1 % | 0.019 % | slow | met |
| start-up to 2 % after a 10 us ramp | at most 50 us | 22.4 us | slow | met |
| bias start-up to 10 % | at most 50 us | 18.1 us | tt | met |
| trimmed accuracy at 1 mA, 20 mismatch samples a corner | at most 1.5 % | 0.49 % | fast sample 13 | met |
| untrimmed spread beside it (stretch) | no limit | 0.11 to 2.8 % | fast sample 12 to slow sample 14 | measured |
| model against transistors, trimmed VOUT | at most 5 mV | none | | not built yet, pending |
| model trimmed accuracy over 1,000 draws (stretch) | at most 0.8 % | none | | not built yet |
| output noise, 10 Hz to 100 kHz, 1 mA, 100 pF (stretch) | at most 150 uVrms | 201 uVrms | fast | missed |
| all loops, probe at V1 (project row) | at least 45 deg | 59.9 deg (47 of 48 points) | tt, 0 pF, no load, 3.3 V | met where measured; one point voided |
| ring after a 5 % load step with a 0.5 ns edge (project row) | at most 25 % | 24.95 % (47 of 48 points) | slow, 0 pF, no load, 3.3 V | met where measured; one point voided |
| reference excursion during the load step (project row) | at most 2 % | not in that run | | see below |
| output peak during the 10 us ramp (project row) | at most 1.32 V | not in that run | | see below |
| output peak through a 3.3 to 1.6 V fall in 10 us, 0 and 10 mA (project row) | at most 1.32 V | not in that run | | see below |
| recovery after that fall (project row) | at most 50 us | not in that run | | see below |
| output peak after a dead start with VIN steady (project row) | at most 1.32 V | not in that run | | see below |
| settling after that dead start (project row) | at most 50 us | not in that run | | see below |
| output peak during a 1 ms supply ramp (project row) | at most 1.32 V | not in that run | | see below |
| settling after that ramp (project row) | at most 50 us | not in that run | | see below |

After the bias generator's change, single benches were run with `signoff sim` on the extracted core: quiescent 3.05 uA at tt, dead start at slow with a peak of 1.212 V and 48.1 us of settling, supply fall at slow with a peak of 1.244 V and 20.9 us of recovery, and start-up at fast in 9.1 us with a peak of 1.268 V. The loop bench with its new operating-point transient ran all 48 points on the extracted core before that change (all-loop margin at least 59.8 deg, ring at most 24.7 %). The other restart rows have not been run at every corner on the final circuit, and the 100 ms ramp of `make slow_ramp_100ms` stopped with 'Timestep too small' at 42.7 ms at fast.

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
| layout/ | the Magic script of each drawn cell, `draw.tcl` with the drawing procedures that both scripts source, and `plot_layout.py`, which draws a built GDS to a PNG |
| doc/ | datasheet, design review table, notes on design failures in `doc/notes/`, and the layout picture in `doc/plots/` |

The Python code uses only the standard library, and the tests need pytest (`requirements.txt`).
