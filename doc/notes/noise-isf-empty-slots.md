# Empty kick slots that read a step

## Failure

In `.ci/run` of commit c84b0c9 the model bench at tt stopped in the oscillator's impulse sensitivity: "an empty
slot reads a step 1.772 mrad off the empty slots' mean against kicked steps of 8.620 mrad rms, so the drift reads
as steps". The bench's limit is 0.2 of the kicked steps' rms, 1.724 mrad, so the check failed by 3%. Every figure
before the noise stage was printed, but the bench exited with an error, so no model row at tt had a figure from
that run. At ss and ff the same bench ran through, with the empty slots spread 0.96 and 0.49 mrad about their mean
against 7.9 and 10.5 mrad of kicks, so the check was close to its limit at every corner.

## Cause

The slower settling of the varactors' divider bias was suspected first, and is not the cause. The kick run of
that sign-off run (its deck and waveform were kept in the run's folder) shows the oscillator at 3193.7 MHz within
0.1 MHz from 20 ns to the end, and the centre taps within 5 mV. The drift fit leaves 0.068 mrad rms at tt, so the
empty slots' steps of up to 2 mrad are no drift.

An empty slot is a pulse of no charge, and it moves the phase by itself through the time step. The trapezoidal
rule runs the tank slow by (2 pi f h)^2 / 12 while the step h is long (0.13% at 6.25 ps), and ngspice cuts the
step at each pulse's corners, so every pulse runs a few cycles at the true frequency. How many depends on where
in the cycle the pulse falls and how the step grows back, which is why the empty slots spread. The same deck run
again with half the time step (3.125 ps) read:

| Kick run at tt, band 9, 0.846 V | Step 6.25 ps | Step 3.125 ps |
|---|---|---|
| kicked steps (mrad rms) | 8.62 | 8.44 |
| drift fit residual (mrad rms) | 0.068 | 0.017 |
| empty slots (mrad) | +0.35 -0.66 +2.08 -1.06 +0.85 | +0.20 +0.34 -0.04 -0.18 -0.18 |
| largest empty step off their mean, of the kicked rms | 20.6% | 4.3% |

## Fix

The kick run now takes 3.125 ps steps, half the oscillator bench's. The check is unchanged. The run takes about
twice as long (about 3 CPU minutes of the model bench's 21). `signoff sim signoff/fogel.toml model --corner tt`
on commit 95b8394 then ran through: ISF steps 8.441 mrad rms, drift fit residual 0.0174 mrad rms, empty slots
+0.20 +0.34 -0.04 -0.18 -0.18 mrad, bandwidth 2.51 to 3.42 MHz, least margin 56.3 degrees, jitter 0.241 ps,
divider margin 128%, cold lock 14.02 us, relock after the step 0.77 us and after the dropout 1.89 us.
