# Shunt capacitance at vtune

The filter keeps R1 and C1 and moves its shunt capacitance from the pump node to vtune, where the varactors
draw their current at twice the carrier. R3 is now small, so at the loop's frequencies C3 acts together with C2,
and the loop's margin sees about the same total shunt capacitance as before.

| Device | Before | Now | Reason |
|---|---|---|---|
| R1 | 6.20 kohm | 6.20 kohm | bandwidth with Icp |
| C1 | 56 pF | 56 pF | zero near 0.46 MHz |
| C2 | 1.00 pF | 0.10 pF | the pump's output node adds about 0.6 pF of its own |
| R3 | 1.00 kohm | 200 ohm (res_high_po, w 5.73, l 2.25) | pole near 360 MHz with C3 and the varactors |
| C3 | 0.20 pF | 1.30 pF (cap_mim_m3_1, 25.35 um square) | holds vtune against the varactors' ripple |

The loop's margin sets the limit. It allows about 2.7 pF of shunt capacitance in all (pump node, C2, C3 and the
varactors' 0.8 to 1 pF), so C3 can grow only by what C2 and R3 give up. A C3 of 2 pF costs 2 to 4 degrees and
10 pF costs about 20 degrees, with R1, C1 and Icp as they are.

## Margin and crossover

`build/venv/bin/python benches/dev/filter_fit.py --old build/dev/filter/lpf_old.sp` (commit 278631e, with the old
file from `git show 30d5377:circuits/lpf.sp` and the headers from `benches/dev/headers.py`) fits the model bench's
AC run of the pump into each filter at tt (vtune 0.69 V, trim 4). It then sets the loop gain that puts the old
filter on 2.10 and 3.06 MHz, the least and greatest crossover of the model rows in the last sign-off run, and
moves R and C together to their high and low corners with the varactor load of each corner (0.92, 0.83 and
1.02 pF). The pump's current follows 1/R. The corner factors (R 1.20 and C 1.124 at ss, R 0.838 and C 0.884 at
ff) are R1 and C1 of the same fit run with `--corner ss` and `--corner ff`.

| Passives, load | Old crossover (MHz) | Old margin (deg) | New crossover (MHz) | New margin (deg) | New peaking (dB) |
|---|---|---|---|---|---|
| typical, 0.92 pF | 2.100 | 58.92 | 2.089 | 58.70 | 1.59 |
| typical, 0.92 pF | 3.060 | 56.51 | 3.038 | 56.30 | 1.36 |
| high, 0.83 pF | 2.100 | 59.60 | 2.085 | 59.23 | 1.30 |
| high, 0.83 pF | 3.060 | 55.45 | 3.030 | 55.09 | 1.23 |
| low, 1.02 pF | 2.100 | 56.96 | 2.091 | 56.86 | 1.98 |
| low, 1.02 pF | 3.060 | 56.19 | 3.044 | 56.13 | 1.62 |

The margin falls by at most 0.37 degrees and the crossover by at most 1.0%. The high corner at 3.06 MHz is
a bound only, because the greatest crossover at ss was 2.53 MHz. The fit of the new filter gave
R1 6.232 kohm, C1 55.98 pF, C2 0.701 pF, R3 198.6 ohm and C3 1.324 pF (with 15 fF of wire), within its 2% and
with R1 on the larger branch. Note that the fit can land on wrong values inside 2% when it starts far from
the filter it sees. With the new starting values, data of the old filter's size in the unit test gave R1
7.99 kohm for 7.1 kohm, so the starting values must follow the filter.

## Ripple and frequency

`build/venv/bin/python benches/dev/osc_variant.py CORNER NAME --band 9 --vtune 0.6863 --stop 16e-9` (commit
a4d2805) runs the oscillator bench's static deck through the filter, with `--ideal` for the ideal source and
`--cell lpf=build/dev/filter/lpf_old.sp` for the old filter. The figures are taken over the last 4 ns.

| Corner | vtune drive | Frequency | Against the ideal source | Ripple on vtune |
|---|---|---|---|---|
| tt | ideal source | 3.1776 GHz | | 0 |
| tt | old filter | 3.1978 GHz | +0.64% | 85 mVpp |
| tt | new filter | 3.1884 GHz | +0.34% | 44 mVpp |
| ss | ideal source | 3.0658 GHz | | 0 |
| ss | old filter | 3.0792 GHz | +0.44% | 90 mVpp |
| ss | new filter | 3.0727 GHz | +0.23% | 44 mVpp |

The ripple falls with the total capacitance at vtune. Runs of the same command at tt just before that commit,
with variant filter files in `build/dev/filter` (R3 about 100 ohm), gave 33 mVpp (+0.26%) with C3 at 2 pF,
17 mVpp (+0.13%) at 5 pF and 9 mVpp (+0.07%) at 10 pF, so about 10 mVpp
needs about 10 pF at vtune and a filter with a larger C1 and a smaller R1, which in turn needs more pump current.
That is not done here.

## The oscillator bench through the filter

The rest runs and ramp runs that make the tuning curves now drive the filter's input and let the oscillator see
its output, with the level's 15 fF of wire, so the curve carries the ripple's shift as the loop does. The ramp's
x axis is read at the filter's input, because a sample of vtune at the same phase of every cycle lands on the
same point of the ripple. The load run (vtune_load) still drives vtune directly, because the model adds the
varactors' load to the filter that it fits alone.

These decks converged from the committed start state without gmin or source stepping in every run made, so
the start state needs no new write. The runs were the band 9 runs above, the band ends below
(`osc_variant.py CORNER NAME --band B --vtune V --stop 12e-9`, commit a4d2805), and a ramp of band 9 at each
corner (`build/venv/bin/python benches/dev/osc_ramp.py CORNER`, commit 73d7984).

| Corner | Band 0 at 0.4 V | Band 15 at 1.3 V | Band 9 ramp at 0.7 V |
|---|---|---|---|
| tt | 2.9174 GHz | 3.4760 GHz | 3.1892 GHz |
| ss | 2.8048 GHz | 3.3539 GHz | 3.0728 GHz |
| ff | 3.0286 GHz | 3.6094 GHz | 3.3187 GHz |

The band ends still meet the range rows. The supply spur run and the noise bench's impulse sensitivity run
still hold vtune with the ideal source.

## Wells on vtune

The varactors' n-wells are now simulated on vtune (the design note on the varactor wells), about 0.2 pF at
0.69 V, so C3 is 1.10 pF (23.3 um square) to keep about 1.3 pF of shunt capacitance at vtune besides the
varactors. The model bench's filter fit starts from C3 at 1.1 pF.
