# Preset switch leakage into vtune

## Failure

Outside preset the idle pump pushed a steady current into vtune. With vtune held at 0.85 V it was 11.7 nA at tt, 182 nA at ss and 4.0 uA at ff, 125 C and 1.71 V (the ff_hot_low crossing). In lock the loop must cancel that charge with a phase error of Ileak/Icp times the 10 ns reference period, which is about 4 ps at ss and 90 ps at the hot crossing. The crossings run of the pump read 90.3 ps of static offset there.

## Cause

The preset level comes from a divider whose foot (xmpf) is off outside preset, so the divider node `vc` floats up to vdda. The preset switch was one transmission gate between `vc` and `out`. Its lvt PMOS (W 20, L 0.35) then had its gate and source at vdda, that is Vgs = 0, with vdda less 0.85 V from `vc` to `out`. An lvt device at Vgs = 0 and minimum L is far from off, and at 125 C and fast devices it carried 3.98 uA of the 4.0 uA.

## Fix

The preset switch is now a T-switch. Two transmission gates in series join `vc` to `out` through a midpoint `mid`. Outside preset a third gate (xmpkn, xmpkp) parks `mid` on `dump`, which the dump follower holds at `out`. The divider-side gate still sits at Vgs = 0 with 0.9 V across it, but its leakage now flows into `dump`. The out-side gate has its NMOS gate at 0 and its PMOS gate at vdda, both at least 0.8 V beyond their source, and holds only the follower's offset (6.9 mV at tt, 31 mV at ff_hot).

Each series gate is twice the width of the old single gate (NMOS W 20, lvt PMOS W 40), so the pair has about the resistance of the old gate and the preset settles as before. A first try with the old widths in both places settled 8% later at tt (1.378 against 1.281 us) and 10% later at ss, in a transient of the same form as the one below, timed against vtune at 4 us. Doubling the divider-side PMOS doubles its leakage into `dump` to 6.0 uA at ff_hot, which raises `dump` by about 8 mV there. The dump follower already sat 12 mV above `out` at that crossing.

## Checks

You can repeat the checks below at any corner of `make dev-headers` with `build/venv/bin/python benches/dev/pump_preset_switch.py CORNER`. They were run at commit 6fd2129, on the old pump with `--commit 30d5377` and on the new pump of commit 4f15503 without it. The script holds `out` at 0.85 V with trim code 8 and an ideal 20 uA bias, as the pump bench does, and prints the idle current into vtune and the drain current of every transistor with a drain or source on `out`, `mid`, `uco` or `dco`. It then finds the preset level at the operating point of the pump, the bias block and the filter with preset asserted, and the time from preset rising until vtune stays within 10 mV of that level, from a filter at 0.4 V. The headers are those of `make dev-headers`, where ff_hot is the ff_hot_low crossing.

| Corner | Idle current, old | Idle current, new | Preset level, old | Preset level, new | Settling, old | Settling, new |
|---|---|---|---|---|---|---|
| tt | +11.68 nA | +0.0039 nA | 0.8929 V | 0.8929 V | 1.286 us | 1.285 us |
| ss | +182.0 nA | -2.33 nA | 0.9242 V | 0.9242 V | 1.803 us | 1.806 us |
| ff | +1.340 nA | +0.0005 nA | 0.8535 V | 0.8535 V | 0.893 us | 0.895 us |
| ss_cold | +0.0007 nA | +0.0001 nA | 0.8011 V | 0.8011 V | 1.595 us | 1.595 us |
| ff_hot | +4005 nA | +25.66 nA | 0.8998 V | 0.8998 V | 1.063 us | 1.068 us |
| tt_rc_high | +11.67 nA | +0.0032 nA | 0.9016 V | 0.9016 V | 1.635 us | 1.637 us |
| tt_rc_low | +11.68 nA | +0.0049 nA | 0.8787 V | 0.8787 V | 0.970 us | 0.970 us |

A positive current flows from the pump into vtune. The preset level did not move by as much as 0.1 mV at any corner, and the settling time moved by at most 5 ns.

## Other devices on the output

Every other transistor on `out` was checked the same way, for an off device with more than a few tens of millivolts across it:

| Device | State outside a pulse | Voltage across | Current into or out of vtune |
|---|---|---|---|
| xmprn1, xmprp1 (out-side preset gate) | off, both gates at least 0.8 V beyond their source | 6.9 mV at tt, 6.5 mV at ss, 9.5 mV at ff, 31 mV at ff_hot | below 2 fA |
| xmpco, xmnco (out cascodes) | on, biased | not a switch | pass the leakage of their steering switch |
| xmsuo (UP steering switch to out) | off, Vgs +0.13 V (tt) to +0.14 V (ff_hot) | 0.64 V at tt, 0.50 V at ff_hot | 29.0 nA at ff_hot, 1.0 nA at ss, 4 pA at tt |
| xmsdo (DN steering switch to out) | off | 0.62 V at tt, 0.56 V at ff_hot | 15 pA at ff_hot |
| xmic, xmie (dump follower inputs) | gates only | | none |
| xrof (servo's view of out) | into a MIM | | none |

The steering switches are the only other off devices that hold more than a few tens of millivolts, and they must, because each sits between its source and the output cascode. The UP switch's leakage reaches vtune through xmpco. At the sign-off corners it is at most 1.0 nA (ss), and with the DN cascode's 2.0 nA it leaves -2.3 nA at ss. At the ff_hot_low crossing it is 29.0 nA, which leaves 25.7 nA of idle current into vtune. That is above the 20 nA of the own row, worth about 0.6 ps of static offset.

## Results

The pump bench was run on the new pump at each sign-off corner, one corner at a time, with `signoff sim signoff/fogel.toml pump --corner CORNER --samples 0` (tt at commit b7a0adb, ss and ff at commit 6fd2129, which hold the same pump and bench). The idle current is the largest over trim codes 0, 8 and 15.

| Corner | Band, trim code | Lock vtune | Offset at 0.4 V | at 0.85 V | at 1.3 V | at lock | Gain +0.1 ns | Gain -0.1 ns | Spur | Idle current | Preset level |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9, 4 | 0.792 V | +3.90 ps | -2.61 ps | -7.83 ps | -3.23 ps | 1.002 | 0.877 | -62.4 dBc | +0.0048 nA | 0.8929 V |
| ss | 12, 12 | 0.929 V | -2.51 ps | +0.26 ps | +4.67 ps | -4.51 ps | 1.008 | 0.871 | -55.5 dBc | -2.47 nA | 0.9242 V |
| ff | 4, 0 | 0.811 V | +8.25 ps | +2.18 ps | -3.04 ps | +0.65 ps | 0.956 | 0.902 | -55.6 dBc | +0.0005 nA | 0.8535 V |

The sign-off run of commit ee7a3f6, whose pump is the old one, gave a worst static offset of 7.9, 6.8 and 8.2 ps at tt, ss and ff, gains of 1.004, 1.040 and 0.964 at +0.1 ns and 0.877, 0.873 and 0.900 at -0.1 ns, and spurs of -62.3, -54.4 and -55.7 dBc. At tt and ff, where the old leakage was 12 nA and 1.3 nA, the figures moved by at most 0.1 ps of worst offset, 0.008 of gain and 0.1 dB of spur. At ss the worst offset fell from 6.8 to 4.7 ps, so the row `pump_static_offset` now holds there, and the +0.1 ns gain fell from 1.040 to 1.008. The row `pump_idle_current` holds at every sign-off corner, with 2.5 nA at ss as the largest.

The preset level in the bench is 0.8929, 0.9242 and 0.8535 V, the same as the old pump's to 0.1 mV in the checks above.

At the crossings the pump ran through `benches/crossings.py` at commit 6fd2129, one crossing at a time (the commands and every row are in the note on the crossings of the ranges):

| Crossing | Idle current | Worst offset, old | Worst offset, new | Gain -0.1 ns, old | Gain -0.1 ns, new | Spur, old | Spur, new |
|---|---|---|---|---|---|---|---|
| ss_cold | +0.0001 nA | 15.05 ps | 15.04 ps | 0.822 | 0.826 | -69.8 dBc | -69.9 dBc |
| ff_hot_low | +28.15 nA | 90.26 ps | 9.00 ps | 0.777 | 0.972 | -43.5 dBc | -63.1 dBc |
| tt_rc_high | +0.0043 nA | 11.19 ps | 10.99 ps | 0.879 | 0.880 | -58.5 dBc | -58.6 dBc |
| tt_rc_low | +0.0057 nA | 14.47 ps | 14.85 ps | 0.918 | 0.923 | -58.4 dBc | -56.4 dBc |

The old figures at ss_cold and ff_hot_low are from the run with the mended bias, and those at tt_rc_high and tt_rc_low from the run before it. The idle current at ff_hot_low is the largest over codes 0, 8 and 15 (25.7 nA at code 8 in the checks above). The fix removes the hot crossing's 90 ps offset and its low charge gain. At the other crossings the worst offset moved by at most 0.4 ps. The spur at tt_rc_low moved by 2 dB, but its old run had the first bias multiplier, which set another preset level.

## Open

The idle current at the ff_hot_low crossing is 28.1 nA in the bench (25.7 nA at code 8), set by the UP steering switch (standard-Vt PMOS at L 0.15) rather than the preset path. A longer UP switch, or one driven beyond vdda when off, would cut it. Either changes the steering charge that the pump's switch timing is set for, and neither was run.
