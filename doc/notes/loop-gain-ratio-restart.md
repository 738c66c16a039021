# Loop-gain ratio, the pump's charge gains and the restart from hold

The `loop` bench fits the factor on the model's pump current (`loop.gain_ratio`) that brings the time-stepped
model onto the transistor loop's phase-error trajectory, and the own row loop_gain_ratio holds it to 0.9 to 1.1.
In the sign-off run of ee7a3f6 it read 0.954 at tt, 0.830 at ss and 0.714 at ff, with the model driving the
filter with the DC Icp.

## What the model takes now

The loop bench measures the pump's charge gains itself, with the pump bench's charge deck at the vtune where the
held loop's oscillator runs at the target and at the band's trim. One run about zero error gives the static
offset, and a second gives the gain 0.1 ns beyond and 0.1 ns before it, both over the model's Icp. The two runs
took 205 s at ff and 227 s at ss, one ngspice process each in turn, on a machine with six other runs.

The time-stepped model (`model/timestep.py`) drives Icp times the UP gain while UP is the longer pulse and Icp
times the DN gain while DN is. A static offset moves the error at which the pulses change sign, as the pump bench
defines it. The fit (`fit_loop_gain` in `model/agreement.py`) takes the gains and fits the ratio and a free offset
together. The linear model (`model/loop.py`) is unchanged and still uses the DC Icp for the bandwidth rows.

| Figure | Meaning |
|---|---|
| `loop.gain_ratio` | ratio fitted with the charge gains and a free offset, from the third reference edge |
| `loop.gain_fit_residual_pct` | RMS misfit of that fit, share of the error at its first edge |
| `loop.gain_fit_offset_ps` | offset of that fit |
| `loop.gain_ratio_first_edge` | the same fit from the first edge |
| `loop.charge_gain_up`, `loop.charge_gain_down`, `loop.charge_offset_ps` | the charge deck's results |

The model that `loop.step_error_pct` compares with also takes the measured gains and the measured offset.

## The runs

The ff figures come from `signoff sim signoff/fogel.toml loop --corner ff`, started from 30d5377. Its model part
ran that commit, and its loop stage loaded `benches/loop.py` of 90309e2, which measured the charge gains and then
stopped in the analysis on a model module that was older than the bench. The waves are complete. The run was
refitted with `benches/dev/gain_refit.py RUN_FOLDER WORK_FOLDER` at 86a1fd4, which rebuilds the bench's curve from
the last probe run, checks or rebuilds the trajectory from the waves and reads or measures the charge gains.
Running `analyse_loop` of b9e8f11 on the ff folder gave the bench's own figures (gain_ratio 0.993, residual
1.95%, offset +9.35 ps, step_error_pct 28.5%).

The two ss loop runs of another branch, which save the detector's pins as well, stopped after their transients
on a vector that the deck does not have (upb), so they left no waves. The closed-loop deck of one of them was run
again in `build/refit/ss_run` with that vector left out of its save and wrdata lines and its stop cut from 0.593
to 0.4 us, from the same start state, model.json and netlist (36 reference cycles, ngspice exit 0). The charge
deck at ss ran at the vtune of its last probe, and the refit took that run.

## Ratio under each model variant

The residual is a share of the error at the fit's first edge (at ff 250 ps, or 257.5 ps from the third edge).

| Model | ff ratio | ff residual | ff offset | ss ratio | ss residual | ss offset |
|---|---|---|---|---|---|---|
| DC Icp | 0.714 | 8.59% | | 0.781 | 9.17% | |
| DC Icp, free offset | 0.698 | 6.29% | +14.2 ps | 0.749 | 8.94% | -6.5 ps |
| charge gains | 0.751 | 8.84% | | 0.734 | 9.24% | |
| charge gains, measured offset | 0.747 | 7.96% | +3.3 ps | 0.721 | 9.12% | -2.8 ps |
| charge gains, free offset | 0.731 | 6.36% | +14.9 ps | 0.708 | 9.09% | -5.3 ps |
| charge gains, free offset, servo lag | 0.674 | 5.91% | +15.7 ps | 0.719 | 7.61% | +23.1 ps |
| DC Icp, from edge 3 | 0.957 | 3.97% | | 1.002 | 4.17% | |
| DC Icp, free offset, from edge 3 | 0.948 | 1.88% | +8.8 ps | 0.979 | 3.92% | -4.2 ps |
| charge gains, free offset, from edge 3 | 0.993 | 1.95% | +9.4 ps | 0.934 | 4.16% | -2.3 ps |
| charge gains, free offset, servo lag, from edge 3 | 0.928 | 1.62% | +10.0 ps | 0.929 | 2.24% | +20.7 ps |
| loop's own charge gain, free offset, from edge 3 | 0.948 | 1.88% | +8.8 ps | 0.870 | 3.92% | -4.2 ps |

| Charge deck | ff | ss |
|---|---|---|
| vtune | 0.7573 V | 0.8043 V |
| gain, UP longer | 0.961 | 1.064 |
| gain, DN longer | 0.929 | 0.888 |
| static offset | +3.31 ps | -2.81 ps |

The servo-lag variant adds DN current at 38 uA per 20 mV of C1 above the servo's sense node, while DN is on and
for the detector's reset pulse in each cycle (202.5 ps at ff and 371.3 ps at ss). That is the amplifier's direct
path before its own loop takes it back, so the variant bounds the effect from above.

## Cause

At ff the pump's first two pulses after the hold release carry almost no charge. The filter's charge (the sum of
C1, C2, C3 with the varactors and the sense capacitor, each times its node voltage) changes across those two
reference cycles by -0.17 and 0.04 of Icp times the error, and by 0.80 and 0.87 in the next two. The error grows
from 250 to 257 ps before it falls, while the model pulls in from the first edge, so the fit from the first edge
lowers the gain to make up the lost 0.24 pC. From the third edge on, the loop's own charge per cycle is 1.000 of
the model's Icp times the error and its tuning slope is 262 MHz/V against the curve's 270 MHz/V, and the fit with
the charge gains gives 0.993. Neither the unequal gains, the offset nor the servo lag accounts for the ff figure.
The offset and the gains move the ratio by a few hundredths, and the servo's upper bound moves it away from 1.

At ss the same restart is seen. The first two cycles carry -0.44 and 0.55 of Icp times the error, the next two
0.98 and 1.12, while the detector's pins carry full pulses from the first edge (UP 625 to 634 ps and DN 335 ps
wide over the first three cycles). The missing charge is therefore in the pump. From the third edge the fit with
the DC Icp gives 1.002 and the fit with the charge gains 0.934. At ss the charge deck's split gains fit worse than
the DC Icp, and the loop's own charge per cycle from the third edge (1.124 of Icp times the error, against a
tuning slope of 0.93 of the curve's) is closer to the UP gain than to the mean of the two. A free offset moves the
ss ratio by 0.02 to 0.07, and the servo's upper bound gives 0.929 with an offset of +21 ps, which no bench has
shown. The restart accounts for the ss figure as it does for ff. The ss run here is a different bench from the
sign-off run of ee7a3f6 (0.830) and read 0.781 from the first edge with the DC Icp.

The loop bench therefore fits the ratio from the third reference edge (`FIT_START_CYCLE` in `benches/loop.py`),
and prints the fit from the first edge beside it. The missing charge after hold is a restart of the pump, not a
loop gain. Its cause in the pump has not been isolated. A candidate is the out cascode's source node (uco with its 0.46 pF),
which drains into out while hold keeps the out switch open, so that the first pulses refill it. The free offset
of 9 to 15 ps at ff is about three times the charge deck's 3.3 ps, and that difference is also still open.
