# Operating point of a mismatch sample in the pump bench

The sign-off run of ee7a3f6 stopped the pump bench at mismatch sample 3 at tt: the operating point of the
oscillator deck for band 8 at vtune 0.89 V in its band search needed dynamic gmin stepping, which the bench
refuses. The other five samples and the three corners converged. The deck started from the oscillator bench's
start state, written again at tt for the mended bias and the oscillator's settling copies, and ngspice's direct
Newton iteration did not converge from it within its default limit of 100 iterations for that sample. Without
the start state the deck needed true gmin stepping and found a state with the bias block off.

The oscillator decks now allow 1000 iterations for the operating point (`itl1`). The same deck, run by hand with
the sign-off's `.spiceinit`, then converged by direct iteration to the state that gmin stepping had found
(bias gate line 0.731 V, centre tap 0.175 V, gate bias 0.809 V). `signoff sim signoff/fogel.toml pump --corner tt
--samples 3 --out build/signoff/pump_samples` then gave sample 3 a static offset of 11.5 ps and a spur of
-62.0 dBc, with samples 1 and 2 equal to the sign-off run's. The whole sign-off run has not been repeated with
the change.
