# The model bench at the kit's skewed corners and at the crossings

The model bench was run once at the kit's sf and fs corners and at the four crossings of the ranges that it
covers, on commit 95d5eeb with the varactors' divider bias and the trim table chosen over nine corners, each
run alone with one ngspice thread:

    signoff sim benches/process_corners.toml model --corner sf --out build/xm/sf
    signoff sim benches/crossings.toml model --corner ss_cold --out build/xm/ss_cold

and the same for fs, tt_rc_high and tt_rc_low. The tt row comes from the same bench at tt on commit 95b8394, whose
only change is the kick run's time step (design note on empty kick slots that read a step), and the ff_hot_low row
from commit cad8d18, with the CML divider mended for that crossing (design note on the CML divider balanced at the
hot crossing). Each run that ended took 21 to 22 CPU minutes.

## Lock points

Each reference's lock point is where the band search leaves it, with the trim that the hardware holds for that
band, and Kvco is the tuning curve's slope at the lock vtune.

| Corner | Reference | Band, trim | Lock vtune | Kvco (MHz/V) | Icp (uA) | Crossover (MHz) | Margin (deg) | -3 dB (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 97.5 MHz | 6, 7 | 0.904 V | 191.1 | 507 | 2.51 | 59.0 | 4.11 | 1.41 |
| tt | 100 MHz | 9, 14 | 0.846 V | 205.1 | 660 | 3.36 | 56.3 | 5.85 | 1.29 |
| tt | 102.5 MHz | 11, 14 | 0.925 V | 209.8 | 656 | 3.42 | 56.7 | 5.94 | 1.25 |
| sf | 97.5 MHz | 5, 7 | 0.785 V | 171.0 | 503 | 2.27 | 59.9 | 3.62 | 1.46 |
| sf | 100 MHz | 7, 6 | 0.895 V | 149.2 | 476 | 1.93 | 60.5 | 2.98 | 1.60 |
| sf | 102.5 MHz | 10, 13 | 0.830 V | 181.0 | 625 | 2.90 | 59.1 | 4.82 | 1.28 |
| fs | 97.5 MHz | 8, 6 | 0.855 V | 182.8 | 496 | 2.35 | 57.8 | 3.86 | 1.51 |
| fs | 100 MHz | 11, 14 | 0.812 V | 166.8 | 673 | 2.82 | 56.4 | 4.80 | 1.42 |
| fs | 102.5 MHz | 13, 15 | 0.903 V | 228.6 | 689 | **3.79** | **53.5** | 6.76 | 1.38 |
| ss_cold | 97.5 MHz | 9, 14 | 0.881 V | 102.9 | 520 | **1.59** | 61.1 | 2.43 | 1.56 |
| ss_cold | 100 MHz | 12, 14 | 0.733 V | 196.3 | 527 | 2.82 | 58.0 | 4.79 | 1.19 |
| ss_cold | 102.5 MHz | 14, 10 | 0.763 V | 196.4 | 458 | 2.50 | 59.4 | 4.12 | 1.23 |
| tt_rc_high | 97.5 MHz | 10, 13 | 0.890 V | 188.0 | 564 | 2.97 | 57.1 | 5.13 | 1.17 |
| tt_rc_high | 100 MHz | 12, 14 | 0.954 V | 185.3 | 580 | 3.01 | 57.4 | 5.19 | 1.15 |
| tt_rc_high | 102.5 MHz | 15, 6 | 0.800 V | 204.7 | 433 | 2.53 | 58.8 | 4.23 | 1.21 |
| tt_rc_low | 97.5 MHz | 2, 5 | 0.802 V | 196.5 | 543 | 2.45 | 57.5 | 3.95 | 1.76 |
| tt_rc_low | 100 MHz | 5, 7 | 0.811 V | 210.4 | 593 | 2.80 | 57.3 | 4.62 | 1.63 |
| tt_rc_low | 102.5 MHz | 7, 6 | 0.927 V | 216.9 | 562 | 2.76 | 58.1 | 4.49 | 1.61 |
| ff_hot_low | 97.5 MHz | 3, 4 | 0.819 V | 206.7 | 491 | 2.44 | 57.0 | 4.01 | 1.72 |
| ff_hot_low | 100 MHz | 6, 7 | 0.816 V | 218.0 | 564 | 2.89 | 56.5 | 4.87 | 1.58 |
| ff_hot_low | 102.5 MHz | 8, 6 | 0.889 V | 258.7 | 536 | 3.22 | 56.3 | 5.50 | 1.49 |

Figures in bold miss the specification's bandwidth of 1.8 to 3.5 MHz or its margin of 55 degrees. Over these 21
points Kvco at lock spans 102.9 to 258.7 MHz/V (2.5 to 1), against 1.5 to 1 aimed at. Without the ss_cold point
at 97.5 MHz it spans 149.2 to 258.7 (1.7 to 1).

On commit 95d5eeb the bench at ff_hot_low stopped before its lock points ("the chain does not divide by 32 at the
lower limit of 2.5 GHz"), because the CML divider did not toggle at that crossing. The rows above come from the
run after the divider's mend.

## Lock and relock

| Corner | Cold lock (us) | Relock after the step (us) | Relock after the dropout (us) | Searches after the dropout | Jitter (ps) |
|---|---|---|---|---|---|
| tt | 14.02 | 0.77 | 1.89 | 0 | 0.241 |
| sf | 15.17 | 1.23 | 1.74 | 0 | no figure |
| fs | 15.02 | 0.79 | 1.93 | 0 | 0.312 |
| ss_cold | **24.50** | **19.90** | **29.85** | 0 | 0.293 |
| tt_rc_high | 13.64 | 1.04 | 1.82 | 0 | 0.244 |
| tt_rc_low | 13.14 | 0.61 | 1.56 | 0 | 0.232 |
| ff_hot_low | 13.94 | 0.64 | 1.03 | 0 | 0.266 |

The limits are 20 us for the cold lock, 2 us after the step and 5 us after the dropout. At sf the noise stage did
not end: the deck that holds the edge stages (the detector's and divider's kit cells and the TSPC stages) at their
switching points for `.noise` failed gmin and source stepping and then ran its transient operating point for 48
CPU minutes, and the run was stopped there. So sf has no jitter figure, and signoff took none of its figures,
though the bench had printed every lock and relock figure above. The same deck converged at tt, ss, ff, fs and the four crossings above. Its cause at sf has not been found. The deck holds every stage at mid-supply through an inductor while its kit flip-flop loads and the CML-to-CMOS converter's keeper latch sit beside it, so a load whose latch has two states near that point is the first suspect. The next step is to run the stages one at a time at sf and give the failing one a start state.

## The miss at ss_cold

At ss_cold the logic's search around the model chose band 11 for 100 MHz, where the static lock points above
put 100 MHz in band 12. Band 11's curve there runs 3.1162, 3.1251, 3.1404, 3.1599, 3.1784, 3.1914, 3.1980,
3.2002, 3.2009 and 3.2011 GHz from 0.4 to 1.3 V, so 3.2 GHz sits on its flat top, where Kvco is near zero. The
search picks the band nearest the target at the preset (0.825 V at ss_cold), and band 11 reads 3.1844 GHz there,
nearer than band 12. The loop then locked at 19.29 us, lost lock at 20.18 us, locked again at 21.67 us, held 20
ps from 24.50 us and lost lock again at 26.98 us, and after the dropout it did not come within 20 ps before the run
ended. The 97.5 MHz point of the same corner sits on the upper knee of band 9 (Kvco 102.9 MHz/V).

Both come from the preset standing above the varactors' steep middle at ss, -40 C: the preset minus the band's
centre vtune reads +0.131 V there in the trim table's characterisation, the kit's own process shift of the
varactor (design note on the varactor bias over process and temperature). The four attempts at holding Kvco at
lock are named there and in the design note on Kvco over the span where the lock can land. This run is the
recorded miss of the last of them at ss_cold, and the points above stand on the pending list.
