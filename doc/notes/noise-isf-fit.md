# Ill-conditioned fit of the tank's impulse sensitivity

The first fit of the tank sites' ISF used the odd harmonics 1, 3 and 5 on the ten kicks of each site, mirrored half a cycle on. The ten phases of a site are spread evenly, so the mirrored points fall on the measured ones and the fifth harmonic sits at the Nyquist limit of ten samples, where its sine and cosine columns are proportional. The least-squares solver kept that near-singular direction, and the curve passed through every point but swung about 10% of its peak between them. The test on a synthetic oscillator with a known ISF caught it.

The odd fit now keeps the odd harmonics up to the third, and the solver drops singular values below 1e-9 of the largest. The synthetic ISF is recovered within 2% of its peak at every phase.
