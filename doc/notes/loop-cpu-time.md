# Closed-loop run time on transistors

The first transistor loop deck at tt took about 19 ms of CPU a time point, about 3.6 Newton iterations each, so
1.2 us at 50 points a cycle of 3.2 GHz (192,000 points) would have taken about an hour. The deck holds about 600
MOS devices: the detector's kit cells (212), the output buffer with the serializer load (100 plus 80, since each
sky130_fd_sc_hd__clkinv_8 holds 20 devices), the divider chain (87), the pump (92) and the oscillator (41).

Runs of 25 ns of the same deck gave these CPU times:

| Options | CPU for 25 ns |
|---|---|
| method=trap | 85 s |
| method=trap klu | 62 s |
| method=trap klu bypass=1 | 56 s |
| the same, serializer load as plain capacitors | 37 s |
| klu bypass=1 with reltol=2e-3, or abstol=1e-10 vntol=1e-5 | 51 to 52 s |

The loop decks now use `klu bypass=1`. The tolerances stay at their defaults, because the gain was small. The
serializer load stays as the kit's cells, because they are the load that the output must drive. The remaining
cost is set by the device count, so the run takes longer than its 12-minute budget, as the README states.

In the sign-off run of 2026-12-20 in a fresh clone, the `loop` bench's transistor run took 2549, 2381 and 2536 s
of CPU at tt, ss and ff (about 13 ms a point), and the bench's time-out was raised to 100 minutes to hold it.

With the settled start (see Settled start of the transistor loop run), the runs of the `loop` bench from
the rest run on took 1439, 1137 and 1309 s of CPU at tt, ss and ff, for 0.870, 0.532 and 0.720 us of closed
loop after about 10 minutes of rest, start and probe runs.
