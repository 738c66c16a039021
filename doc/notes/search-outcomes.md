# The band search's outcomes

Each trial of the band search counts divided-clock edges over 256 reference cycles. A band that runs at x
counts of the target reads the whole number below x or the one above it, depending on where the window falls
against the divided clock. A trial is kept at 257 or less, so a band whose count lies between 257 and 258 is
kept at some window phases and fails at others. When it fails, the search ends on the band below, whose count
then lies about one band step lower, 2.0 to 2.8 counts at these corners. The loop locks on that band up to about
1.6 counts (20 MHz) above its frequency at the preset, and about 0.2 V above the preset on vtune.

The model bench read every count rounded down, which is one window phase, and judged only 97.5, 100 and
102.5 MHz. The trim table was chosen at the lock points of that search at 21 references 0.25 MHz apart, which
also step over the references where each band's outcomes end. Neither ever met the locks on the band below.

## The bench

The model bench now measures band 0, which the logic holds from reset, and every band that a search counts at
some reference from 97.5 to 102.5 MHz in 20 kHz steps, with each count read either way. From those
frequencies it finds every band that the search can end on at each reference (`search_outcomes` in
`model/search.py`), and places each lock where the band's tuning curve, measured through the filter, reaches
the target. Every outcome is screened with Icp of the table's code from DC runs of the pump at six vtunes, and
the load and filter taken between the measured rows. Bands near the worst get their own curves, and the
outcomes with the least and greatest crossover and the least margin are measured in full: Icp at the lock
vtune, the oscillator's load while it runs there and the filter. The screen runs again with those rows until
its worst outcomes all have rows. The own rows search_bandwidth_min, search_bandwidth_max and
search_phase_margin take their figures from the measured rows.

In the sign-off run of 1bc99ec the outcomes with the least and greatest crossover were:

| Corner | Worst outcome | Counts | Lock | Kvco | Crossover | Margin |
|---|---|---|---|---|---|---|
| tt | band 7 at 98.96 MHz | | 0.988 V | 175 MHz/V | 2.14 MHz | 60.0 deg |
| tt | band 11 at 101.86 MHz | | 0.865 V | 213 MHz/V | 3.38 MHz | 56.6 deg |
| ss | band 10 at 98.84 MHz | band 11 at 257.02 reads 258, band 10 at 254.43 | 1.071 V | 45.8 MHz/V | **0.818 MHz** | 57.5 deg |
| ss | band 14 at 101.50 MHz | | 0.700 V | 176 MHz/V | 2.59 MHz | 57.8 deg |
| ff | band 5 at 99.78 MHz | band 6 at 257.05 reads 258, band 5 at 255.01 | 0.985 V | 259 MHz/V | **3.66 MHz** | 55.5 deg |
| ff | band 4 at 97.86 MHz | band 4 at 257.99 reads 257 | 0.800 V | 124 MHz/V | 1.81 MHz | 55.9 deg |

The least margins are 56.3 degrees at tt (the 102.5 MHz row), 57.5 at ss and 55.5 at ff, and no outcome locks
outside 0.4 to 1.3 V.

## Two faults of the bench while it was built

The first version measured only the bands that a search counts and gave the rest interpolated frequencies. The
model at ss then read a cold lock of 14.53 us against 14.22 us, because the logic holds band 0 from reset and the
plant's divided clock runs at band 0's frequency until the search starts, so the window phases moved. Band 0 is now
always measured, and the sign-off run of 1bc99ec gives 14.00, 14.22 and 14.27 us again.

The screen takes the load and filter between the measured rows and holds them beyond. At ff the row at band 4's
lowest lock, 0.800 V, read a load of 1348 fF against about 1200 fF at the reference rows, so a measured row can move
the worst outcome elsewhere. The screen now runs again with every measured row until its worst outcomes all have
rows of their own, at most three rounds.

## Why the search alone cannot hold the window

The varactors' Kvco peaks near 0.70 V at ss and near 1.05 V at ff, with the preset at 0.85 and 0.90 V. Over the
span where a band can lock, Kvco therefore falls by about three times at ss above the preset and rises by about
two times at ff, while the bandwidth window allows 1.94. The decision between two neighbouring bands is a
threshold on the upper band's count. With a window of 256 cycles that threshold has one count of spread, about
half a band step, and each band's span of locks is a band step plus that spread.

The development script `benches/dev/search_attempts.py` judges variants of the search and the trim table on
the measurements that the model bench saves (`model.json`), with the screen's interpolations, on the runs
of 1bc99ec at tt and ss and the development run of b238c5a at ff, whose search figures are those of the
sign-off run. The model's old search, which reads every count rounded down, is a search on exact counts kept
below 258. With a table chosen over its own outcomes it gives 2.23 to 3.42 MHz at tt, 1.84 to 2.82 at ss and 1.89
to 3.32 at ff, with 55.9 degrees at least, so even a search without the count's spread only just holds.

## Attempts

Each attempt chose the trim table again over its own outcomes at tt, ss and ff with the rule of
`benches/trim_table.py`. None held 1.8 to 3.5 MHz and 55 degrees at every corner, so the logic and the table
stay as they were.

| Attempt | tt | ss | ff |
|---|---|---|---|
| present search and table | 2.14 to 3.37 MHz, 56.3 deg | **0.82** to 2.59, 57.5 | 1.81 to **3.66**, 55.5 |
| 1. present search, table chosen over every outcome | 2.08 to **3.57**, 55.6 | **0.86** to 2.82, 56.5 | 1.81 to **3.87**, **54.4** |
| 2. a count of 258 counted again over a second window right after the first, kept at a sum of 515 or less | 2.23 to **3.57**, 55.6 | **1.52** to 2.82, 56.5 | 1.88 to **3.87**, **54.4** |
| 3. the same, kept at a sum of 516 or less | 2.51 to 3.42, 56.2 | 1.84 to 2.82, 56.5 | **1.64** to **3.93**, **54.3** |

Attempt 1 puts code 15 on every band used at ss, which lifts ss only to 0.86 MHz, because Kvco there falls to 46
MHz/V. The second window of attempts 2 and 3 halves the count's spread and costs 2.64 us of cold lock when it
runs. Kept at 515, the band below is still taken 1.5 counts under the target at ss. Kept at 516, the band above is
taken up to 2.5 counts over it, which moves the locks at ff further below the preset, where Kvco is lower.

## What is left

The search can shorten the spread only with longer windows, and each extra window of 256 cycles adds 2.64 us
to the cold lock, which is 14.0 to 14.3 us against 20. A narrower span of Kvco needs the preset to follow the
varactors' C-V midpoint over process (pending row kvco-at-lock). search_bandwidth_min and
search_bandwidth_max stay on the pending list with these figures.
