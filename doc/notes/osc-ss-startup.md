# Oscillator start-up margin at ss

With switching pairs of W=80 (core A) and W=92 (core B), band 0 at vtune 0.4 V did not start within the bench's 14 ns at ss (1.71 V, 125 C). The differential swing grew from 40 to 80 mV over 40 ns, so the small-signal loop gain was barely above one. That band has the whole bank switched in, the varactors at their lossiest point and the odd mode, and the pair ran at 25 uA/um (gm/ID about 10).

The pairs were widened to W=128 and W=148 at the same current, which moves them to gm/ID about 13. Band 0 at 0.4 V then settles at 0.49 V of swing at ss (build/dev/osc/quick_ss). The wider pairs lowered every band by 1.5% at tt, and the fixed tank capacitors in osc_bank were reduced to put band 8 back at 3.22 GHz.
