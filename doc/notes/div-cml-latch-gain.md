# CML latch too weak to hold

With 4 um hold pairs and 620 ohm loads the latches lost their state within one clock phase and both outputs settled at the common mode (dev deck `build/dev/div/dcml.sp`, tt, 4 GHz). The hold pair ran at gm/ID 7.8 with its source lifted to 0.6 V, so its loop gain was about 0.8 when balanced and 1.25 with the whole tail current.

The data and hold pairs were widened to 6 um and the loads raised to 750 ohm, and the clock pair was widened to 8 um so that the clock steers the tail completely. That divider held its state, but it still needed an initial condition to start, which is described in the note on the balanced start.
