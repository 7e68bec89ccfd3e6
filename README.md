# Lioq

Lioq is an output-capacitorless LDO hard macro in IHP SG13G2. It takes 1.6 to 3.3 V from a single cell and gives a trimmed 1.2 V rail for the always-on digital domain of a wearable patch, from no load to 10 mA, with at most 100 pF on the rail and no external capacitor. Its main figure is the no-load input current, at most 4 uA with the divider included.

The design uses adaptive power transistors, after the paper of S. S. Chong and P. K. Chan on a 0.9 uA output-capacitorless LDO regulator with adaptive power transistors (IEEE Transactions on Circuits and Systems I, vol. 60, no. 4, 2013, sections II and III). A small sub-power PMOS (MSP) carries light loads in a two-stage loop. Above a threshold current (about 400 uA at tt by hand calculation) a non-inverting second stage wakes the main power PMOS (MP), and the loop becomes three-stage. The error amplifier takes extra current from a copy of the MSP current, so it is fast under load and frugal at rest.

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
| error_amp | PMOS-input folded cascode with a plain PMOS mirror. A 1:80 copy of MSP, with a ceiling near 1.2 uA, adds four times its current to the tail and six times to each folding sink, so the input pair and the cascodes scale with the load. Cc of 1.1 pF runs from VOUT to the folding node |
| second_stage | 1:80 copy of MSP into a 1:2 NMOS mirror that pulls V2 against a 10 uA PMOS source, which puts I_th near 400 uA at tt by hand calculation (80 x 10 uA / 2, not simulated), and a 4 pF Miller capacitor from V2 to VOUT |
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

RESULTS_TABLE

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
| benches/ | ngspice decks, one a locked row group, with `fixture.inc` and the regulation check `alive.inc`; `dev/` holds the blocks' own first benches |
| lioq/ | `trim.py`, the production trim, and `trim_bench.py`, the trim command bench |
| signoff/ | the configuration, the locked limits (a copy) and the open items |
| tests/ | pytest, with the inputs it writes in `tests/cases/` |
| doc/ | datasheet, design review table, and notes on design failures in `doc/notes/` |

The Python code uses only the standard library, and the tests need pytest (`requirements.txt`).
