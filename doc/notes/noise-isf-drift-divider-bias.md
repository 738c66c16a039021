# Impulse sensitivity at tt with the divider bias

## Failure

In `.ci/run` of commit c84b0c9 the model bench at tt stopped in the oscillator's impulse sensitivity: "an empty
slot reads a step 1.772 mrad off the empty slots' mean against kicked steps of 8.620 mrad rms, so the drift reads
as steps". The bench's limit is 0.2 of the kicked steps' rms, 1.724 mrad, so the check failed by 3%. Every figure
before the noise stage was printed (bandwidth 2.51 to 3.42 MHz, least margin 56.3 degrees, cold lock 14.02 us),
but the bench exited with an error, so no model row at tt has a figure from that run. The same bench at ss ran
through.

## Cause

Not confirmed. The varactors' gate bias now settles through its divider's 112 kohm and 8 pF (0.9 us) where the
bias current in 40 kohm took 0.3 us, so the oscillator that the kick run starts from its power-up drifts more
slowly and for longer, and the drift spline of the extraction follows it less well. The held loop's drift (the
loop bench's probe_drift_mhz_us) and its probe offset (+0.28% at tt) point the same way.

## Next step

Start the kick run from a longer power-up, or make the divider's copies in the regulator hold vba through the
kick run's start, and rerun the model bench at tt. The check itself stays as it is. The rows of the model bench at
tt stand on the pending list until then.
