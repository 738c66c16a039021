# Impulse sensitivity of the third class-D core

With the oscillator of the third inverse class-D attempt, the model bench's jitter estimate at ss rose from
0.31 ps to 7.44 ps (sign-off run begun on commit cf0e128, stopped after the model, oscillator and pump benches had
finished). Almost all of it came from core A's two switching devices, through the impulse sensitivity read at
core A's tap site: 25.5 rad/pC rms with a mean of 10.1 rad/pC, where the tank sites read 0.43 to 0.45 rad/pC and
core B's tap site 0.19 rad/pC. At tt the same run read 6.0 rad/pC rms at core B's tank site against 0.49 at core
A's, and gave 0.55 ps.

A tap kick that moves the phase by 10 rad/pC on average would be a kick of 20 fC turning the phase by 0.2 rad at
every phase of the cycle, which no small charge into a node clamped at ground for 40% of the cycle can do. The kick
runs read each phase step against an unkicked run, and the new core's frequency drifts after its start (the
design note on the loop oscillator's offset gives +1.2 MHz in 250 ns at 6.25 ps steps for the earlier core). A
kick that changes the drift, or a drift that the two runs do not share, reads as a phase step of one sign. The
extraction does not yet check that the unkicked run's phase is steady, nor that a site's mean sensitivity is
small against its rms, so it passed this figure on. The jitter row stands on the pending list with this cause.
