# Start states made by each bench at its corner

The oscillator bench's decks set their operating point from a committed start state, written by a generator from
the bench's operating point at tt, and the loop bench started its rest run from a committed seed of the loop's
tt operating point. At the kit's fs process corner (1.8 V, 27 C, `benches/process_corners.toml`) the first two
rest runs of the oscillator bench reached their operating point only through gmin stepping, so the bench stopped
before any figure (osc bench at fs, commit a534041). The tt values of the tank, bias and regulator nodes are too
far from the fs solution for Newton's method from that start. The seed's generator had also stopped working once
the divided clock's driver was added (design note on the loop seed after the divided clock's driver).

Both committed states and their generators are gone. Each bench now makes its own start at its corner:

- The oscillator bench first runs its own deck of band 0 at 0.35 V as a power-up. Every source ramps from zero
  over 50 ns, the run skips the operating point (`uic`), and Gear steps of 20 ns over 3 us damp the tank, so the
  cores stay at their rest point while the bias block, the regulator and the enable windows settle as they do on
  the chip. The bench reads the last point, checks that both tanks are at rest (their two ends within 1 mV), and
  writes it as the `.nodeset` of every later deck of that corner. The divider, the bank's gate lines and the
  varactors' charge nodes are left out, as before.
- The loop bench's rest run is the same power-up of the whole loop, with the divider in reset, the pump on hold
  and only the filter's nodes started at the model's lock vtune. It runs 1 us, and its last point then leads an
  operating point of the same deck as nodesets, with the filter pinned at the model's lock vtune (see the last
  section).

The measurement decks still fail on any gmin or source stepping, and the power-up fails if its log shows an
operating point at all.

| Run at fs, on the tree of commit 1985f0e (the osc run still with 40 ns mode checks) | Result |
|---|---|
| `signoff sim benches/process_corners.toml osc --corner fs` | every deck converged directly, every osc row met except the stretch supply spur (-39.6 dBc), 25.8 CPU minutes |
| `signoff sim benches/process_corners.toml model --corner fs` | ran to its end: bandwidth 2.36 to 3.50 MHz, margin 54.9 degrees, jitter 0.245 ps, cold lock 13.05 us, relock 0.77 and 2.02 us |
| `signoff sim benches/process_corners.toml loop --corner fs` | ran to its end: lock error 19.2 ps, step error 7.3%, loop-gain ratio 1.154 (own row 0.9 to 1.1 missed), probe offset +0.196%, power 27.7 mW, duty 50.0%, 38 CPU minutes from the rest run on |
| `signoff sim benches/process_corners.toml pump --corner fs` | ran to its end with its six mismatch samples: static offset 9.6 ps (missed, as at every corner), spur -62.9 dBc, samples -66.2 to -58.8 dBc, idle current 0.027 nA |

The model run at fs misses bandwidth_max (3.5005 MHz) and phase_margin (54.92 degrees), which is finding R24 of
the loop review: the trim table was fitted to the lock points of tt, ss and ff. At fs the loop-gain ratio of the
transistor run (1.154) is also outside its own row. These runs were made before the band search picked the
nearest band, before the varactors were split into groups and before the trim table was chosen over each band's
lock span, so they record the start states at fs, not the final loop there.

## The varactors' inner nodes

The first version of the start state kept the kit varactor's inner nodes (`p2`, which follows vtune, and the
`cg_int` charge nodes). A load deck that held vtune at 0.85 V at ff then needed gmin stepping against their
power-up level of 0.35 V and stopped on a cosh overflow in the varactor (trim table run at ff, commit 8821eaa).
With those nodes left out of the nodeset, the same deck's operating point converged directly. They are now left
out at every corner.

## In the sign-off run

In `.ci/run` of 44787f9 every bench ran to its end at tt, ss and ff with the power-up starts. The loop's held
oscillator ran +0.169, +0.251 and +0.156% off the oscillator bench's curve at tt, ss and ff, where it ran +0.133,
+0.132 and +0.141% from the seed (run of b3f7089), so the own row probe_offset missed at ss. It drifted -10.8
MHz/us at tt over its held probe, against +3.1 MHz/us from the seed. Both point at a bias node that has not
settled at the end of the 6 us power-up, which the old seed, an operating point, had settled. The same change
took away most of the pump's restart after the hold release: the loop-gain fit from the first edge reads 1.025,
0.956 and 0.942 (0.80, 0.83 and 0.78 before), and the model agrees with the transistors within 9.8, 6.0 and 6.6%
of the step.

A development run confirmed the cause at ss: the loop bench up to its probes (`loop_bench` with `closed=False`, on the sign-off run's ss netlists of 44787f9) with a 20 us power-up read a probe offset of +0.156% and a drift apart from vtune of +0.61 MHz/us, against +0.251% and -2.41 MHz/us with 6 us. That power-up took about 9 minutes, so a settled start that costs less (for example an operating point from the power-up's last point, as the oscillator bench takes it) is the next step. Neither has been through a sign-off run.

## The loop's rest from an operating point

The loop's rest state is now the operating point of the rest deck (divider in reset, pump on hold, reference
low), reached from the power-up's last point given as `.nodeset` lines, with only the filter's nodes pinned by
`.ic` at the model's lock vtune, because they float while the pump is on hold. The power-up is cut from 6 us to
1 us. The operating point must converge without gmin or source stepping, as every other measurement deck's.

On the ss netlists of the sign-off run of 44787f9 (development runs of `benches/loop.py` on the tree of this
change), the operating point from the 1 us power-up converged directly in 71 s, after 52 s of power-up. It put the
regulator's pass gate, the core's fast gate node, the gate bias and the varactor bias within 3.2, 0.9, 1.1 and
0.7 mV of where the 20 us power-up left them, where the 6 us power-up had left them 62, 24, 19 and 11 mV away. The
divider's latches and the detector's sampling flip-flops came up in other states than in the power-up, which the
run's reset and first edges decide in any case.

| Run at ss, development run of the loop bench with the operating-point start | 6 us power-up (sign-off run of 44787f9) | 1 us power-up and operating point |
|---|---|---|
| probe_offset (%) | +0.251 | +0.147 |
| lock error (ps) | 12.7 | 18.0 |
| model agreement (% of the step) | 6.0 | 7.9 |
| loop-gain ratio from edge 3 / first edge | 1.019 / 0.956 | 0.993 / 0.914 |
| power (mW) | 26.2 | 27.3 |
| CPU minutes from the rest run on | 44.8 | 38.5 |

The probe offset is back inside its own row. The lock error grew by 5 ps: the error sits flat at -16 to -18 ps
over the last 300 ns, with C1 falling 7.8 mV/us, which is the pump's static offset (7.0 ps at ss in its own bench,
pending), the detector's input skew of -3.2 ps and a few picoseconds of tracking the oscillator's drift after its
start, which the held probe read as -3.3 MHz/us apart from vtune over its shorter window.
