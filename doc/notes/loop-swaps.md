# From the behavioural loop to transistors

The loop was first closed on behavioural blocks, then the transistor blocks were swapped in one at a time with
`benches/dev/swap.py`, each run 1.2 us long from a 0.5 ns phase error at tt. The figure is the greatest phase
error over the last 20 reference cycles.

| Transistor blocks | Pump and detector | Last 20 cycles | CPU |
|---|---|---|---|
| none (`benches/dev/loop_behavioural.py`) | behavioural | 3.5 ps | 144 s |
| lpf | behavioural | 6.1 ps | 167 s |
| lpf, cp | second-pass pump | 62 ps | 451 s |
| lpf, cp, pfd | second-pass pump, first detector | 53 ps | 1015 s |
| lpf, cp | pump after the static-offset fix | 16 ps | 530 s |
| lpf, cp, pfd | pump and detector after the static-offset fix | 3.0 ps | 1432 s |

The runs with the divider and then the oscillator swapped in as well were stopped before they ended, to free the
cores for a whole sign-off run, so they gave no figure. The whole loop on transistors is the `loop` bench.

The second-pass pump settled to a static error of -56 ps. Short UP pulses carried about 27 fC more than the DC
current gives, so the overlap of UP and DN in lock left a net charge that the loop cancelled with a phase error.
The UP steering switches were made smaller and the dump switch's driver slower, and the detector's reset was taken
ahead of its output drivers, which shortened the overlap from 431 to 270 ps at tt. The pump with the behavioural
detector still shows 16 ps, because that detector's 150 ps reset meets the pump's residual short-pulse error at
another point. With the transistor detector the error is 3 ps.
