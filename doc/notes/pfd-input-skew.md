# Input skew of the detector

The loop aligns the rising edges at the clock pins of the detector's two flip-flops (ref_clk and div_clk inside
the pfd), while the loop bench reads the phase where ref_in and div cross vdd/2. Any difference between the two
input delays therefore appears as a static phase error of the same size. The reference reaches its clkbuf_2
through 50 ohm with 100 ps edges. Before this change the divided clock came straight from the last TSPC stage's
output inverter (nfet 0.42 um, pfet 1 um) over the 10 fF route into the other clkbuf_2, with a rising edge of
about 100 ps from 20 to 80%, far slower than the reference's 60 ps. The clkbuf_2 then took longer from the
divided clock's mid-supply crossing to its pin, and the loop locked with the divided clock early.

## Measuring the skew

You measure the skew with the deck bench `pfd_skew` (benches/pfd_skew.sp), which takes about 30 s a corner:

    signoff sim signoff/fogel.toml pfd_skew --corner ss

The deck drives the reference through 50 ohm with 100 ps edges and clocks the last two TSPC stages of the divider
from an 800 MHz pulse, so that the last stage is clocked by a real TSPC edge and drives its real route. It prints
`skew_ps`, the reference's delay from ref at vdd/2 to ref_clk at vdd/2 minus the divided clock's delay from div to
div_clk, on the third rising edge of each. A positive skew makes the loop lock with the divided clock lagging at the
reading point, which is the sign of the loop bench's phase error. `div_edge_ps` is the divided clock's 20 to 80%
rise time at the detector's input. The own row `pfd_input_skew` holds the skew between -5 and 5 ps at every
corner, a quarter of the specification's 20 ps lock limit.

The closed loop prints the same skew from its own edges as `loop.pfd_skew_ps`, averaged over the last 19 paired
edges, and C1's slope over the last 20 reference cycles as `loop.c1_slope_mv_us`.

## Fix

The last TSPC stage now drives a small buffer cell, div_drive, placed beside it (1 fF), and the buffer drives
the 10 fF route. Its second inverter (pfet 2.75 um, nfet 1.15 um) is sized so that the divided clock's edge costs
the same delay in the clkbuf_2 as the reference's edge does. The first inverter (nfet 0.84 um, pfet 2 um) puts
about 4 fF on the TSPC output instead of the route's 10 fF. The pfd itself did not change. Its own bench
(`signoff sim signoff/fogel.toml pfd`, at bcccc56) still meets every lock window row at tt, ss and ff, with
`dead_zone_ps` at -4.85, -4.64 and -4.65 ps.

The skew was measured at tt, ss and ff with the deck before the buffer (as committed in 717aaa0) and after it
(82bf99e).

| Corner | Skew before (ps) | Edge before (ps) | Skew after (ps) | Edge after (ps) |
|---|---|---|---|---|
| tt | -16.7 | 104.4 | +2.0 | 42.0 |
| ss | -29.8 | 120.4 | -3.1 | 49.9 |
| ff | -8.6 | 97.3 | +4.2 | 36.7 |

A pfet of 2.5 um gave +0.8, -4.8 and +3.3 ps, and one of 3 um gave +3.1, -1.8 and +5.0 ps (first inverter as
above). With a minimum first inverter and a 1.5 um pfet the skew was -7.7, -16.7 and -2.6 ps. The spread of about
7 ps between ss and ff stays with every size, because the buffer's edge follows the corner while the reference's
edge does not. Note that a 20 to 80% time equal to the reference's does not give zero skew. With a minimum
first inverter and a 2.5 um pfet the edge at ss was 58.5 ps and the skew still -5.7 ps, so the buffer must be
sized on the skew itself. If you change the route's length, the clkbuf_2 or the reference's edge, run the deck at
all three corners and size the second inverter again.

## The lock error at ss

The split of the -37 ps at ss into the skew, the pump's net charge, C1's drift and a rest was meant to come from
loop runs with the detector's pins saved. Two runs of `signoff sim signoff/fogel.toml loop --corner ss` were
made, one on a copy of 717aaa0 (before the buffer) and one on 82bf99e (after). Both ran the closed loop to its end
and then failed on `wrdata`, because the saved list named upb and dnb, which are nodes inside the pll and not at
the top level. No loop figure came from them. The list was mended in bcccc56, and the short check of that deck
(its first 0.2 ns, by hand) wrote every vector. The loop has not been run at ss with the buffer yet.

What was measured points at the skew as the main part. Before the buffer the deck gave -29.8 ps at ss, against
-16.7 ps at tt and -8.6 ps at ff, and the loop's static error is the skew plus the detector and pump's own offset
plus the error that C1's drift asks for.

| Part at ss | ps | Source |
|---|---|---|
| input skew, before the buffer | -29.8 | `pfd_skew` deck at 717aaa0 |
| input skew, after the buffer | -3.1 | `pfd_skew` deck at 82bf99e |
| detector and pump offset at the loop's vtune (0.808 V) and code 12 | -3.3 | pump bench's charge deck, by hand on the 717aaa0 run's cells |
| C1's drift and the rest | not measured | needs `loop.c1_slope_mv_us` and benches/dev/loop_split.py on a finished ss run |

The charge deck drives both inputs from identical 50 ohm sources with 100 ps edges and holds out at vtune, so
its -3.3 ps (net charge -19.2, -10.1, +1.4 and +13.3 fC at -40, -20, 0 and +20 ps) contains no input skew and no
drift. Skew and offset add to -33.1 ps before the buffer, against the 37.1 ps of the sign-off run of ee7a3f6, whose
error was negative in the development runs. With the buffer the same two parts add to -6.4 ps, to which C1's
drift adds its share. This is an estimate from the decks, and the loop at ss must confirm it.

Once a loop run at ss has finished, you take its error apart with

    build/venv/bin/python benches/dev/loop_split.py build/signoff/fogel.sim.loop/spec/loop/ss --charges build/charges

which prints the mean error of the last 20 cycles, the skew, the UP and DN widths at the pump's inputs, C1's
slope with its charge a cycle, the pump's offset in the loop and, with `--charges`, the pump bench's offset at the
loop's own vtune and what is left. The script has not yet been run on a finished loop run.

## Open

The noise bench's stage list still ends the divider at the last TSPC stage with a clkbuf_2 load, so its jitter
estimate leaves out the two inverters of div_drive.
