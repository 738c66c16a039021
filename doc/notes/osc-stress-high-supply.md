# Device stress at the high supply

The coupling switches S1 and S2 are low-Vt NMOS whose source and drain sit on the tank's outer ends. The ends rest at the centre-tap level (0.14 to 0.23 V) and swing about 0.25 V either side of it, so they dip below ground every cycle. The gate of a closed switch therefore sees its line voltage plus that dip. The 1.8 V devices are limited to 1.95 V across any pair of terminals (kit notes, SKY130 section).

## Failure

The only sign-off corner at 1.89 V is ff at -40 C, where the centre taps sit lowest. Two crossings of the ranges were added to `benches/crossings.toml` to cover the high supply elsewhere: tt_hv (tt, 1.89 V, 27 C) and ss_hot_hv (ss, 1.89 V, 125 C, high R and C). The oscillator's band ends, run by `FOGEL_JOBS=2 signoff sim benches/crossings.toml osc_ends --corner CORNER` at commit 3bb341b, gave:

| Corner | range_low (GHz) | range_high (GHz) | Stress (V) | Worst pair | switching_class |
|---|---|---|---|---|---|
| tt_hv | 2.918 | 3.477 | **1.969** | S1's gate line mode_on to b_n, band 15 at 1.3 V | 0.397 |
| ss_hot_hv | 2.808 | 3.355 | **1.968** | mode_on to b_n, band 15 at 1.3 V | 0.354 |
| ff | 3.029 | 3.609 | 1.946 | mode_on to a_n, band 15 at 1.3 V | 0.423 |
| ss | 2.805 | 3.354 | 1.776 | mode_on to b_n, band 15 at 1.3 V | 0.367 |

The ss row was run from a `git archive` export of the same commit. In band 0 the same pattern appears on S2 (mode_b to the tank nodes, 1.958 V at tt_hv and 1.953 V at ss_hot_hv). The bank switches were not involved. Their channels sit at vsd (about 0.15 V), and their worst gate-to-channel voltage was 1.757 V.

## Cause

Both mode lines were driven from vdda. At 1.89 V the closed switch's gate rode about 10 mV above vdda, carried there by the tank's second harmonic through the switch's overlap, and the tank's outer end dipped about 70 mV below ground. The sum (1.97 V) does not depend much on process or temperature, so every corner at 1.89 V misses or comes close, and the cold ff corner, whose ends dip least, hid it.

## Fix

The two mode inverters now run from their own rail, vgl, at 0.96 of vdda (`circuits/osc_bank.sp`). The rail is a res_high_po divider of 0.5 and 12 kohm with 10 pF of MIM to vss. It gives 1.81 V at 1.89 V and 1.64 V at 1.71 V, and its 12.5 kohm in all draw about 140 uA at 1.8 V. The PMOS wells of both inverters sit on vgl, so a grounded line puts at most vgl across their drain junctions. The bank switches keep their drivers on vdda, so the bank's own switches lose no gate drive.

A rising mode line (its 1.2 pF MIM and the switches' gates) pulls the rail down by 9 to 10%. The divider's 0.5 kohm brings it back, and 28 ns after the step (where the oscillator bench's switched runs begin their window) the rising line is 5.9 mV short of its level at ss, 1.8 mV at tt and 0.4 mV at ff (`build/venv/bin/python benches/dev/bank_switch_ron.py CORNER` at commit 238fc66, which steps the mode with the bank alone).

The lower gate drive raises the coupling switches' on-resistance by 3 to 9% at 1.71 V. The same development deck closes each switch with the tank nodes held at 0, 0.2 and 0.4 V and forces 1 mA through the bank switches of bits 0 and 2. The figures below were run with `--commit 3bb341b` (before) and on the worktree at commit 238fc66 (after):

| Corner at 1.71 V | S1 at 0 V (ohm) | S1 at 0.2 V (ohm) | S1 at 0.4 V (ohm) | Bank bit 0 (ohm) | Bank bit 2 (ohm) |
|---|---|---|---|---|---|
| ss, 125 C | 18.15 to 18.78 | 20.39 to 21.49 | 24.36 to 26.40 | 51.41, unchanged | 12.67, unchanged |
| ss, -40 C | 10.97 to 11.31 | 12.20 to 12.84 | 14.56 to 15.88 | 33.17, unchanged | 8.18, unchanged |
| ff, 125 C | 14.57 to 15.04 | 16.21 to 17.01 | 19.04 to 20.47 | 47.71, unchanged | 11.78, unchanged |

S2 reads the same as S1 at every point. At ff (1.89 V, -40 C) S1 at 0.2 V goes from 9.33 to 9.62 ohm.

## Results

The band ends were run again at commit 9513d36 (`FOGEL_JOBS=2 signoff sim benches/crossings.toml osc_ends --corner CORNER`), and the full oscillator bench at ff (`FOGEL_JOBS=2 signoff sim signoff/fogel.toml osc --corner ff`). The commits after 9513d36 change only comments in the cell and the development deck. `build/venv/bin/python benches/crossings.py run --corners tt_hv ss_hot_hv --benches osc_ends --jobs 2` at commit f394920 printed the same figures for the two new crossings.

| Corner | Run | range_low (GHz) | range_high (GHz) | Stress (V) | Worst pair | switching_class | mode_errors |
|---|---|---|---|---|---|---|---|
| tt_hv | osc_ends | 2.918 | 3.477 | 1.908 | vdda to the core's early_b, band 15 at 1.3 V | 0.397 | not run |
| ss_hot_hv | osc_ends | 2.808 | 3.355 | 1.908 | vdda to early_b, band 15 at 1.3 V | 0.354 | not run |
| ss | osc_ends | 2.805 | 3.354 | 1.726 | vdda to early_b, band 15 at 1.3 V | 0.367 | not run |
| ff | osc_ends | 3.029 | 3.609 | 1.900 | vdda to early_b, band 15 at 1.3 V | 0.423 | not run |
| ff | osc | 3.029 | 3.610 | 1.898 | vdda to early_b, band 15 | 0.423 | 0 |

The closed coupling switch now reads 1.893 V at tt_hv and ss_hot_hv and 1.869 V at ff in the band ends. Over every run of the full ff bench, including the mode switches, the worst pair on a mode line is 1.864 V (mode_b to a_n, band 14 after the switch). The full ff bench also printed 2.93 codes of band overlap, a supply spur of -47.1 dBc and 9.42 ohm for S1 and S2 at the tank's common mode. The sign-off run of 44787f9, whose oscillator circuits and bench are those of 3bb341b, gave 1.942 V, 2.93 codes and -43.1 dBc at ff. The change in the supply spur was not looked into.

The worst pair is now the enable-window inverter in the core (xmebp, vdda to early_b, about 18 mV below ground), at 1.908 V, which leaves 42 mV to the limit. The range and the switching class did not move. The switching class at ss_hot_hv (0.354) keeps 0.004 to its 0.35 row, as it did before the fix. The full bench was not run at tt, ss or the two new crossings, so the overlap, the mode errors and the supply spur are known at ff only.
