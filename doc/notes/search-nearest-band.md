# Band search to the nearest band

The binary search kept a trial bit when its count was 257 or less and ended on the highest code whose count was
at most 257. The loop then locked anywhere from the preset to about a band step above it, and over that span the
varactors' S-shaped curve moves Kvco by up to 4 times. The trim table could only be fitted to the lock points that
the judged corners happened to produce.

The search now ends on whichever of its binary result and the code above it counts nearer 256, and keeps the
result on a tie. Code 1111 has no code above it. The calibration error is judged from the chosen code's own count,
which was taken at the step that set that code's lowest one bit.

## No extra window

The code above a result k below 1111 has been counted already. Its lowest one bit is k's lowest zero bit, and its
upper bits are k's. At the step that tried that bit, the code so far held exactly k's upper bits, so the trial was
k + 1, and it failed because k has a zero there. For example, 1000 is the first trial of a search that ends on
0111, and 0001 the fourth of one that ends on 0000, whose own count is the fifth window as before. The logic keeps
every trial's count, so the comparison takes one cycle in the judge state and no window. `tests/test_search.py`
checks this for all 16 end codes, with four windows each and a fifth only for 0000.

## Keep limit

The limit was first set to 256, the target, so that the binary search would stop just below the crossing. A
target whose 0001 read 257 then failed every trial and took a fifth window for 0000. The cold-lock test of the
logic bench's plant (`model_lock` of `tb/logic_tb.py` at 90.5 MHz) took 18.28 µs against 14.55 µs with the old
search. The limit is back at 257, so the trials and windows of every search are those of the binary search alone,
and the same test gives 14.55 µs at 90.5 MHz and 13.79 µs at 100 MHz, as before. The band below a result that
counts 257 would need a band step under 2 counts to lie nearer, and the steps are about 3.2 counts.

## Logic bench

New cases place two bands on exact counts, so that every window phase reads the same count: 0000 and 0001 at
90 MHz, 1110 and 1111 at 109 MHz, and 0111 and 1000 at 100 MHz. They cover the code above taken, the result kept
and a tie at both ends of the range, and 0001 kept at 257 without a fifth window. The bench checks the number of
windows against the rule in every search. `signoff sim signoff/fogel.toml logic --corner tt` at commit cf796e4 gave
0 failures over 81 runs, 4 outside cases flagged and 0 unknown reset bits, in 181.4 CPU seconds. The boundary case
at 99.3 MHz, with band 7 at 253.8 counts and band 8 at 258.3, ends on band 7 at three start phases and on band 8
at the fourth.

## Trim table over the lock span

A version of `benches/trim_table.py` (commit 03c0262) chose each band's code from the band's Kvco over the span
of vtune where its curve lies within the largest distance that the search can leave between the target and the
band's frequency at the preset. It was not kept: the script in the project is again the one that fits the
lock points, which made the table in `rtl/fogel_pkg.sv` (design note on Kvco over the span where the lock can
land). That distance is half the larger of the band's steps to its neighbours and one count (N fref / 256 at
102.5 MHz), and the span is clipped to 0.4 to 1.3 V. The crossover at every code is taken at the least and
greatest Kvco of the span, at 97.5, 100 and 102.5 MHz, and at every corner given.

A development run on bands 8 and 12 shows that the present curves cannot be trimmed over that span. The run used
the header and cell netlists that signoff writes at tt, ss and ff, from a scratch bench with every cell, at commit
5ec95c9 (`build/venv/bin/python benches/trim_table.py --run RUN/tt --run RUN/ss --run RUN/ff --bands 8,12 --jobs 2`).

| Band | Corner | Span | Kvco |
|---|---|---|---|
| 8 | tt | 0.768 to 1.129 V | 70 to 199 MHz/V |
| 8 | ss | 0.744 to 1.300 V | 11 to 153 MHz/V |
| 8 | ff | 0.765 to 1.093 V | 50 to 280 MHz/V |
| 12 | tt | 0.772 to 1.106 V | 97 to 217 MHz/V |
| 12 | ss | 0.744 to 1.236 V | 40 to 168 MHz/V |
| 12 | ff | 0.773 to 1.052 V | 89 to 303 MHz/V |

Both bands take code 15, where the crossover spans 0.30 to 4.97 MHz for band 8 and 0.78 to 5.32 MHz for band 12,
against the rows' 1.8 to 3.5 MHz, with a phase margin of at least 37.7 and 51.0 degrees. Kvco varies by about 25
times over band 8's spans and 8 times over band 12's, and the bandwidth window allows 1.94, so no code holds the
bandwidth until the tuning curve is flattened. At ss band 8's span runs into the flat top of its curve at 1.3 V.
The search at these netlists picks bands 6 to 11 at tt, 10 to 14 at ss and 1 to 7 at ff over 97.5 to 102.5 MHz, so
band 8 is used only at tt and band 12 only at ss, and the other corners' spans still set their codes.
