# Kvco over the span where the lock can land

The loop should lock where Kvco is flat and known, and each band's pump trim should hold the bandwidth over the
whole span of vtune where the search can leave the lock, not only at the lock points that tt, ss and ff happen
to produce. The trim table in `rtl/fogel_pkg.sv` is still the one fitted to those lock points, and the model bench
at fs (1.8 V, 27 C, commit 1985f0e) read bandwidth_max 3.5005 MHz and phase_margin 54.92 degrees with it (design
note on the start states made by each bench). This note records three attempts.

## Attempt 1: the nearest band (taken)

The search now ends on the nearer of its binary result and the code above it, from counts it already holds, so
no window is added (design note on the band search to the nearest band). At the references of the model bench
the picks are those of the old search at tt, ss and ff (bands 6, 8, 11; 10, 12, 14; 1, 4, 7), read from the band
ladders of the sign-off run of b3f7089 through `model/search.py` with both rules.

The search can still leave the target half a band step plus one count (12.5 MHz) from the chosen band's
frequency at the preset, about 26 to 32 MHz. At ss, where Kvco is lowest, that is up to 0.3 V either side of the
preset.

## Attempt 2: the trim over the span, one S-curve (not taken)

`benches/trim_table.py` was rewritten to choose each band's code from the least and greatest Kvco over that span
at every corner and reference. On bands 8 and 12 (tt, ss and ff, commit 5ec95c9) Kvco spread 25 and 8 times over
the spans, the chooser took code 15 for both, and the crossover ran from 0.30 to 4.97 MHz and from 0.78 to 5.32
MHz. At ss the span of band 8 reaches 1.3 V, where the curve is flat (11 MHz/V).

## Attempt 3: varactors in staggered groups (not taken)

Each core's varactors were split into three groups (3, 1 and 4 of 8 rows) biased 200 mV apart from a resistor
string on the same 20 uA, each with its own coupling MIM, bias resistor and short-window switch scaled to its
share (as in Distributed MOS varactor biasing for VCO gain equalization, RFIC 2004). The trim script of attempt 2
ran on every band at tt, ss and ff (commit 8821eaa, `benches/trim_table.py` with `--run` of the three corners'
netlists).

| Corner | Preset | Bands picked, 97.5 to 102.5 MHz | Kvco over the span, band 8 | Band 15 |
|---|---|---|---|---|
| tt | 0.893 V | 6 to 11 | 113 to 137 MHz/V, 0.70 to 1.14 V | 139 to 163 MHz/V |
| ss | 0.924 V | 10 to 14 | 49 to 103 MHz/V, 0.66 to 1.30 V | 80 to 125 MHz/V |
| ff | 0.854 V | 2 to 7 | 158 to 198 MHz/V, 0.73 to 1.04 V | 197 to 233 MHz/V |

The whole oscillator bench held every row with the groups (`signoff sim signoff/fogel.toml osc` at tt, ss and ff on a7a206f): overlap 2.12, 1.25 and 2.85 codes (2.36, 1.48 and 2.96 before), stress 1.870, 1.861 and 1.944 V, the ss figure now on the top group's varactor gate, and the largest over least Kvco from 0.7 to 1.05 V, worst of bands 0, 12 and 15, fell from 1.81, 1.55 and 4.03 to 1.20, 1.16 and 1.34 at tt, ss and ff. Within a corner the curve is much flatter than before (1.2 times over the span at tt, 1.25 at ff), but the groups
spread the same capacitance over a wider voltage, so Kvco fell by about a third, most at ss, and the span at ss
widened until it reached the flat end at 1.3 V. Taken over every corner, no code held the window: the chooser
gave code 15 to every band, with crossovers from 0.70 to 3.13 MHz (band 0) up to 1.40 to 4.20 MHz (band 15) and
margins down to 54.1 degrees. The circuit and the table went back to the design before the attempt. The grouped cells are those of commit a7a206f, and `benches/dev/osc_groups.py` runs a few bands' tuning curves with a variant cell file (`--cell osc_core=FILE`), which is how such a variant can be tried again.

## What is left

Two things would need to change together. The chooser should take each band only at the corners whose search can
pick it, since band 8 is never chosen at ss or ff in the reference range. And the lowest Kvco at ss must rise, for
example with a smaller stagger, or a pump current range that reaches further, because the bandwidth scales with
Icp times Kvco and code 15 is already the highest. The item stands on the pending list.
