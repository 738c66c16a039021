# CML divider stuck in its balanced state

The divider with 0.66 mA a latch and 750 ohm loads divided only when the transient began from an initial condition on its outputs. Started from its operating point it stayed balanced, and its outputs carried a few millivolts of clock feedthrough at tt (dev deck `build/dev/div/dcml.sp`, 4 GHz). A 2 % offset between the master loads did not start it either, and the outputs then sat at 80 mV of feedthrough. At ff (-40 C, 2.5 GHz) the chain fell back into the balanced state even from an initial condition of 0.4 V, where the clock reaches the divider with 0.27 V of swing instead of 0.35 V at tt (bench `benches/divider.py`, ff).

The balanced state was stable, so it was a design fault and not only a simulation artefact. The small-signal loop gain of a latch is gm/ID times half the swing, so it was raised by lowering the current density rather than by adding current. Each latch now runs at 0.49 mA with 1.1 kohm loads, which keeps the swing near 0.54 V, moves the pairs to gm/ID 8.4 and gives a loop gain of about 2.2. The divider now starts from its operating point at tt, ss and ff, and the divider bench sets no initial condition, so that every run checks the start as well.
