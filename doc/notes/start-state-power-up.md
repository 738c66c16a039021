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
  and only the filter's nodes started at the model's lock vtune. It runs 6 us instead of 4 us, because it starts
  from zero rather than from a settled seed.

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
