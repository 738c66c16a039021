# Behavioural loop

The loop is first closed on behavioural blocks so that the transistor blocks can be swapped in one at a time. `benches/dev/behavioural.sp` defines the leaves and levels that `circuits/top/pll.sp` instantiates (`oscillator`, `divider`, `pfd`, `cp`, `lpf`, `bias`, `outbuf`) with the same names and ports as the transistor versions. A block is swapped by loading its transistor file ahead of the behavioural file, because ngspice keeps the first definition of a subcircuit.

## Models

| Block | Model |
|---|---|
| oscillator | f = 3.2 GHz + 40 MHz (code - 8) + 120 MHz/V (vtune - 0.85 V), sine outputs at vdda - 0.25 V with 0.3 Vpp a side, 0.8 pF varactor load on vtune |
| divider | five toggle stages of track-and-hold latches (5 ps), CMOS output through 1 kohm and 20 fF |
| pfd | two reset flip-flops of the same latches, reset delayed 150 ps by a matched line, lock window sampled through 0.5 ns lines |
| cp | Icp = 490 uA (1 + code/16), switched by up and dn, preset to 0.85 V through 300 ohm, hold opens the pump |
| lpf | R1 6.2 kohm, C1 56 pF, C2 1.0 pF, R3 1.0 kohm, C3 0.2 pF |
| bias | seven 20 uA sources gated by en |
| outbuf | comparator to CMOS levels through 50 ohm |

The oscillator's phase is f0 times time plus an integrated excess phase. Only the excess is a node voltage, so it stays within a few cycles and the solver's relative tolerance never scales with the run length. Note that the varactor load sits in the oscillator model, not in `lpf`, so it leaves the deck together with the behavioural oscillator.

## Running it

From `/work/main`:

```
python3 benches/dev/loop_behavioural.py
```

The script runs `benches/dev/loop_behavioural.sp` in `build/dev/loop/`, measures the phase error at every rising reference edge against the nearest rising divided edge with `model/measure.py`, and prints the figures below. The deck starts at band 8 and pump code 8 with vtune at 0.85 V, and the first reference edge leads the first divided edge by 0.5 ns.

## Results at tt

| Figure (loop_behavioural.sp, tt) | Value |
|---|---|
| initial phase error | 500.2 ps |
| largest undershoot | -62 ps at 221 ns |
| settling to within 20 ps | 611 ns |
| phase error at 1.2 us | -2.4 ps |
| greatest error over the last 20 reference cycles | 3.5 ps |
| vtune over the last 20 cycles | 0.850 V |
| CPU time | 144 s (208,654 accepted and 17,413 rejected time points) |

The loop locks with one undershoot, then the tail falls with the time constant of R1 C1. The error still moves by about 1 ps from cycle to cycle near lock. That is numerical, from the edge timing at a 6.25 ps maximum step.

## Failures met

**Run time.** The first version of the latches settled in 1 ps (10 fF, 10 mS). Every edge then forced sub-picosecond steps, about 1,500 time points per nanosecond, and 1.2 us would have taken about 30 minutes. Latches of 10 fF and 2 mS (5 ps) bring the run to 2.5 minutes at about 55 points a 3.2 GHz cycle. Shown by loop_behavioural.sp at tt.

**Phase error jumps.** With outputs restored by a sharp tanh (25 mV wide), the up, dn and div edges became steps that the simulator timed only to the nearest time step. The phase error jumped between -3 and -7 ps from cycle to cycle, and the pulse width difference between up and dn took values near 0 or 5 ps only. Taking every timed output straight from the latch node through an RC of 15 to 25 ps, and switching the pump with a 100 mV wide tanh, removed the jumps down to about 1 ps. Shown by loop_behavioural.sp at tt.

**Racing divider.** With the latch clock switch widened to 100 mV, the divided clock toggled every 40 to 80 ps after its first edge. Both latches of the first toggle stage are then partly open for about 30 ps around each crossing of the 3.2 GHz input, which is the likely cause. The latch clock switch was returned to 25 mV and the divider works. Shown by a 30 ns run of loop_behavioural.sp at tt.
