# Impulse sensitivity of the third class-D core

With the oscillator of the third inverse class-D attempt, the model bench's jitter estimate at ss rose from
0.31 ps to 7.44 ps (sign-off run begun on commit cf0e128, stopped after the model, oscillator and pump benches had
finished). Almost all of it came from core A's two switching devices, through the impulse sensitivity read at
core A's tap site: 25.5 rad/pC rms with a mean of 10.1 rad/pC, where the tank sites read 0.43 to 0.45 rad/pC and
core B's tap site 0.19 rad/pC. At tt the same run read 6.0 rad/pC rms at core B's tank site against 0.49 at core
A's, and gave 0.55 ps.

A tap kick that moves the phase by 10 rad/pC on average would be a kick of 20 fC turning the phase by 0.2 rad at
every phase of the cycle, which no small charge into a node clamped at ground for 40% of the cycle can do. The
figure did not come from the core. One kick of the forty was read across a miscounted cycle, and a drift of the
oscillator's frequency was suspected first but was not the cause (see Phase steps read across a miscounted cycle).

With the extraction fixed, the same ss lock point (band 12 at 0.991 V) reads 0.445 and 0.448 rad/pC rms at the
tank sites and 0.185 and 0.182 rad/pC at the taps, with means of -0.014 and -0.012 rad/pC. At tt (band 9 at
0.801 V) the tank sites read 0.52 and 0.53 rad/pC and the taps 0.22 and 0.21 rad/pC. The model bench's estimate
is 0.303 ps at ss, 0.253 ps at tt and 0.241 ps at ff, with the oscillator's share at 122, 114 and 134 fs (see
Noise model and jitter estimate, section Results).
