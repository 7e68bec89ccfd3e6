# Error model

The error model (`lioq/model.py`) predicts Lioq's output from the blocks' own runs at one corner:

    VOUT(code, T, VIN) = (VREF + Vos(T, VIN)) / beta(code, T)

Vos is the error amplifier's input offset with its real stages at 1 mA, and beta is the divider's ratio V(VFB)/V(VSNS) at each trim code. Both are tables over the block runs' temperatures and supplies, interpolated linearly between them. The model bench (`lioq/model_bench.py`, bench `model`) makes those runs, builds the model, and holds it against the whole regulator on transistors at the same corner. No parameter is fitted to the regulator's output.

## Terms and the runs behind them

| term | block run at the corner |
|---|---|
| beta(code, T) | feedback_divider alone, VSNS and VOUT forced to 1.2 V, a DC sweep of all 16 codes at -20, 27 and 85 C |
| Vos(T, VIN), systematic | error_amp with bias_gen, second_stage, power_stage and overshoot, an ideal divider of VREF / 1.2 V from VOUT to VFB, 100 pF and a load of 1 mA plus the string's own current, at -20, 27 and 85 C and 1.6 and 3.3 V. Vos = V(VFB) - V(VREF) once the loop has settled |
| Vos, random | the same loop with the kit's mismatch sections, seeds 1 to 4, at the same six points |
| beta, random | twenty dividers in one run with mismatch (seed 101) at 27 C, read at the taps |
| trim step and range | VREF / beta(c) - VREF / beta(c - 1), and VOUT(-8) and VOUT(+7) against VOUT(0) |
| output noise | `.noise` of the amplifier's loop, referred to its input and split by block, and `.noise` of the divider at its tap at code 0, each times the noise gain 1 / beta(0) |

The amplifier's loop is closed through an ideal divider, so the loop itself finds the input voltage at which the power stage carries the load, and VOUT sits at 1.2 V times (1 + Vos / VREF). At 1 mA the loop is three-stage, so the second stage and MP must be real. At slow, 1.6 V and -20 C, V1 rests at 0.669 V, the value that finding R24 of the design review gives for the whole regulator. Every transient starts from rest, because bias_gen has a dead state, and a point is used only when V(xbias.nres) is above half its nominal 82.5 mV, VOUT is within 5 % of 1.2 V, the discharge gate is at rest, and the offset moved by under 10 uV over the last 50 us.

The random terms are Gaussian with the covariance of the samples about nominal. The amplifier's samples carry the random drift over supply and temperature as well as the offset itself. Each of 1,000 draws (numpy seed 1) is trimmed by `lioq.trim.trim` from its own readings at codes 0 and -8 at 27 C and 3.3 V, then judged at the trimmed code over 1.6 and 3.3 V and -20, 27 and 85 C.

## Agreement with the transistors

The bench runs the whole regulator with nominal devices through `lioq.trim_bench.simulate`: VOUT at codes 0 and -8 at 27 C and 3.3 V, the production trim's code from those two readings, VOUT at that code over 1.6 and 3.3 V and -20, 27 and 85 C, and VOUT at codes -8 and +7 at the four pairs of -20 or 85 C and 1.6 or 3.3 V. The model is evaluated at the code that the transistors' readings picked, so an error in its intercept is not trimmed away, and it prints its own pick beside that one. `vout_error_mv` is the worst |model - transistors| over all those points.

## Figures

| figure | meaning | row |
|---|---|---|
| vout_error_mv | worst |model - transistors| in mV | model_agreement, at most 5 |
| transistor_code, model_code | the production trim's code from the transistors' readings, and from the model's | |
| trimmed_error_pct | worst trimmed error over the 1,000 draws | model_trimmed_accuracy, stretch at 0.8 |
| untrimmed_error_pct | worst error at code 0 over the same draws | model_untrimmed_spread, stretch, no limit |
| offset_mv, offset_sigma_mv | systematic Vos at 27 C and 3.3 V, and the samples' rms about it | |
| divider_sigma_pct | the divider samples' rms ratio error at code 0 | |
| vout_noise_uvrms | output noise from 10 Hz to 100 kHz | model_output_noise, stretch at 150 |
| noise_NAME_pct | share of the output noise power of the three largest contributors | |
| step_deviation_mv | largest |step - 6.000 mV| of any code at any of the three temperatures | model_trim_step, at most 0.3 |
| trim_low_pct, trim_high_pct | ends of the trim range at 27 C | |

## Results

From `signoff sim signoff/lioq.toml model --corner NAME`, one run per corner, with error_amp and second_stage extracted and the other blocks as schematics. Every figure is a model figure except the transistors' code.

| corner | vout_error_mv | codes (transistors, model) | trimmed_error_pct | untrimmed_error_pct | vout_noise_uvrms | step_deviation_mv | trim range |
|---|---|---|---|---|---|---|---|
| tt | 0.00021 | 0, 0 | 0.448 | 3.78 | 178.6 | 0.0073 | -4.000 to +3.500 % |
| slow | 0.00016 | 0, 0 | 0.424 | 3.77 | 173.5 | 0.0439 | -3.978 to +3.478 % |
| fast | 0.00051 | 0, 0 | 0.455 | 3.82 | 201.3 | 0.0708 | -4.036 to +3.537 % |

The error amplifier gives 88 to 94 % of the output noise power, the divider 6 to 11 % and the 20 kohm reference source about 0.6 %. The noise bench of the whole regulator read 173.5 to 201.1 uVrms in the last clean-clone run, so both miss the stretch limit of 150 uVrms by the same amount. The systematic offset is 0.22 to 0.54 mV at 27 C and 3.3 V, and the four samples put the random offset at about 5.5 mV rms at the input, 13 mV or 1.1 % at the output. That random offset sets the untrimmed spread. The trim bench's 20 transistor samples at each corner reached 2.7 % untrimmed in the last clean-clone run, and 1,000 draws reach further into the tail. The trimmed spread is half a step of quantisation plus the random drift over supply and temperature.

At slow and fast the steps are a little short and long (rhigh at wcs and bcs), because the taps' heads do not scale with the sheet resistance. The planted fault (`tests/faults/divider_segment_short.patch`, XRSP3 at 3.03 um for 3.33 um) shortens the step from code +2 to +3. On a patched copy, `signoff sim` of the model bench read step_deviation_mv at 0.521 mV at tt, 0.559 mV at slow and 0.459 mV at fast, so model_trim_step fails at every corner. The sign-off's own fault run was not made here.

## Limits of the model

The random offset's covariance comes from four samples, so its spread is known to about a third. A run with more samples costs about 28 s of CPU time per sample and corner. The divider's random part is taken at 27 C and applied at every temperature. The amplifier's offset is taken with VOUT near 1.2 V and used at every code, and the agreement at codes -8 and +7 shows what that costs. One model bench took 342 s of ngspice CPU time at tt, 432 s at slow and 426 s at fast on a loaded machine. The runs on the patched copy, which print the time of each stage, took 360 to 658 s under heavier load. In them the divider's runs took 13 to 14 s, the amplifier's nominal points 32 to 43 s, its four samples 134 to 141 s, its noise 9 to 12 s and the fifteen regulator points 165 to 452 s, the most where points ran again after 'Timestep too small'.

The model and its bench need numpy and scipy beside pytest (`requirements.txt`).
