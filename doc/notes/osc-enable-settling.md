# Oscillator settling after enable

The start-up sequencer gives the oscillator 16 reference cycles (160 ns) after its enable before the band search counts. Every slow level in the oscillator therefore has to reach its final value within that time, or the search counts a moving frequency. The target is a frequency within 0.05% of its final value at 160 ns, which is about 1.6 MHz, 10 mV of pair gate bias or about 5 mV of varactor bias.

The oscillator benches start with en high at DC, so none of them saw this. The runs below enable the whole oscillator with the bias block already on, which is how the sequencer drives it.

## How the runs were made

`benches/dev/osc_bias_settle.py --oscillating` builds the oscillator bench's own deck (bias block, oscillator, divider and output buffer as loads) in band 8 at vtune 0.85 V, holds the oscillator's en low at DC and raises it 10 ns into the run. The start state is `benches/dev/osc_disabled_nodeset.sp`, the operating point with the oscillator disabled, because without it the varactors threw the out-of-range error that starts gmin stepping. Five 250 fC kicks into a_p, 20 to 100 ns after enable, stand in for the noise that starts the oscillation. The final frequency comes from a run of the same cells from rest with en high at DC, measured 8 to 12 ns into it as the bench does, and each error is the mean frequency of the output over the 10 ns before the listed time against it. Run `python3 benches/dev/headers.py` first. A run of 400 ns takes about 5 CPU minutes.

```
python3 benches/dev/osc_bias_settle.py base --oscillating --corner tt --stop 1.4e-6
python3 benches/dev/osc_bias_settle.py NAME --oscillating --corner ss --stop 400e-9
```

## The cells as they were

The run of the cells before this change at tt (`base`, 1.4 us) did not oscillate until about 370 ns after enable, and the frequency then read 1.2 to 1.5% high up to the end of the run:

| After enable | 160 ns | 400 ns | 600 ns | 1 us | 1.4 us |
|---|---|---|---|---|---|
| frequency error | no oscillation | +1.22% | +1.47% | +1.50% | +1.21% |
| vgf against vg (0.818 V) | -39 mV | -59 mV | -35 mV | -16 mV | -9 mV |
| vfilt (0.184 V at rest) | 0.079 V | 0.133 V | 0.163 V | 0.181 V | 0.184 V |
| vba (1.027 V at rest) | 0.48 V | 0.46 V | 0.60 V | 0.76 V | 0.87 V |

Five levels were slow, not one:

- The regulator's reference is filtered by 100 kohm and 2 pF, so Vct followed it with a 0.2 us time constant.
- Each varactor bias is 20 uA into 44 kohm, and the node carries 8 pF plus the two coupling MIMs (5.4 pF each) behind their 10 kohm resistors. That is 0.8 us, and it was the largest error.
- While the pair gates were still below threshold, the 40 uA of varactor bias current had nowhere to go but the centre taps, and the regulator's pass devices can only source, so the taps rose to 0.37 V. Their fall later pulled the gates down through the coupling capacitors.
- The gates charge through 19 kohm into the 4 pF coupling capacitors, 85 ns on top of the filter.
- The fast-settle copy of the gate bias sat off the branch's level. Its current came from vdda through 1.1 kohm, and its 20-times resistor (w = 7 um) does not scale like 20 units of w = 0.35 um, because the head resistance and the width bias of res_high_po do not scale with width. It read -19, -68 and +33 mV at tt, ss and ff against an ideal 20 uA in the core-alone runs, and -39 mV at tt from the bias block.

The oscillating steady state does not move the gate level. With the oscillation running, the mean of a pair gate equals vgf within 1 mV (0.808 V against 0.808 V at 1.3 us in the `base` run), because nothing but the gate resistors reaches the gate at DC. The 68 mV at ss was the copy itself.

## What changed

The fast settle now uses copies made of the same unit devices as the branch they copy, so a copy of N units sits at the original's level at every corner and its output switch carries no current once settled.

| Cell | Change | Reason |
|---|---|---|
| `osc_reg` | 4-unit copy of the reference (mirror finger and 8.5 kohm unit) switched onto vref and vfilt in the window | vfilt settles in about 0.1 us instead of about 1 us |
| `osc_reg` | 32-unit copy of each varactor bias (mirror finger and 44 kohm unit to the tap) with a transmission gate onto vba and vbb | a 27 ns time constant instead of 0.8 us; vba is within 5 mV by about 0.35 us |
| `osc_reg` | 1.7 mA sink from each centre tap in the window | the regulator sources the difference, so the copies' current cannot lift the taps |
| `osc_reg` | copies' gates on a switched line (bpc) that is cut from bp, then pulled up, at the end of the window | stopping the copies at their drains dumped their channel charge into bp |
| `osc_core` | gate bias copy of 20 branch units fed by 21 units of the regulator's mirror over bpc, in place of the copy fed from vdda | corner-independent level; one unit more because 20 read 9 to 13 mV low |
| `osc_core` | gate and varactor resistors bypassed for about 0.15 us after enable | 85 ns and 57 ns time constants; a bypass that stays on while the node swings rectifies |
| `osc_core`, `osc_reg` | new port on each (vbp, bpc) and the line in the oscillator level | the core's copy needs the regulator's mirror |

The windows are set by 200 kohm into 3.6 pF (core) and 4 pF (regulator), so the core's switch into vgf opens before the regulator stops the copy's current. The short window is 200 kohm into 1.3 pF. At DC every window is closed and every copy is off, so a bench that starts with en high sees the cells as before, apart from the off switches' capacitance on the gates and on the varactor nodes. That moved band 8 at tt from 3.1843 to 3.1824 GHz (-0.06%).

## Failures on the way

- The operating point with the oscillator disabled needed gmin stepping, because the varactors threw "out of range for cosh". The disabled start state in `benches/dev/osc_disabled_nodeset.sp` fixed it.
- The first copies (16 units) lifted the centre taps to 0.64 V, because their current had nowhere to go until the pairs' gates were biased. The sink in the window fixed it.
- A transmission gate of a small NMOS and PMOS near 1 V left vba 72 mV under its copy, and a PMOS alone could not pass the first 0.5 V after enable. The varactor copies now drive through a 40 um PMOS and an 8 um NMOS. Both are still weak at ss, where vba sits near 1.2 V with 1.71 V of supply.
- Bypass switches left on while the oscillation grew rectified the swing of the node they bypass, and the vba copy drooped with the current they drew. They now open after about 0.15 us.
- Stopping the copies at their drains at the end of the window dumped their channel charge into bp. Every mirror current dipped, vfilt fell by 11 mV and vba by 36 mV, and the frequency then settled again from +0.2%. The copies now sit on their own gate line.
- The first switch between bp and that line was a PMOS, which never turned on, because bp sits 1.2 to 1.3 V below vdda and the PMOS threshold is near 1 V. It is an NMOS now.

## Results

### Oscillator bench at ss

The oscillator bench was run once at ss on the cells of commit 177b771 (`FOGEL_JOBS=1 signoff sim signoff/fogel.toml osc --corner ss -j 1 --out build/signoff/osc_ss`, 1425 CPU seconds). Those cells stopped the copies at their drains, and the change after them only moved the copies' gates to bpc, which is at vdda at DC in both. Neither adds to the tank or the gates, so the rows should hold for the final cells, which were not run on the bench.

| Row | Limit | Before | After |
|---|---|---|---|
| range_low | at most 3.12 GHz | 2.802 | 2.801 |
| range_high | at least 3.28 GHz | 3.346 | 3.344 |
| band_overlap | at least 1 code | 1.56 | 1.56 |
| device_stress | at most 1.95 V | 1.773 | 1.773 |
| switching_class | at least 0.35 | 0.377 | 0.377 |
| supply_spur (stretch) | at most -50 dBc | -38.5 | -38.7 |
| core_phase (stretch) | at most 10 deg | 1.17 | 1.17 |
| series_resonance_taps | at most 0.9 | 0.767 | 0.767 |
| mode_errors | 0 | 0 | 0 |

The band edges moved down by about 0.06%, which is the off switches' capacitance, and the supply spur stays a miss.

Runs of the final cells (`python3 benches/dev/osc_bias_settle.py v9 --oscillating --corner ss --stop 640e-9`, and the same with `tt` and `ff`). Each figure is the frequency error against the run from rest, with the window means of vgf against vg and of vba at the same time:

| After enable | 120 ns | 160 ns | 200 ns | 240 ns | 320 ns | 400 ns | 480 ns | 560 ns | 640 ns |
|---|---|---|---|---|---|---|---|---|---|
| ss, frequency error | +1.83% | +1.24% | +0.73% | +0.53% | +0.27% | +0.16% | +0.11% | +0.09% | +0.07% |
| ss, vgf against vg | -23 mV | -17 mV | +14 mV | +10 mV | +7 mV | +5 mV | +3 mV | +15 mV | +13 mV |
| ss, vba | 1.049 V | 1.120 V | 1.185 V | 1.213 V | 1.225 V | 1.231 V | 1.231 V | 1.229 V | 1.230 V |

At ss the oscillation starts about 100 ns after enable, and the regulator's reference and the gate bias are within a few mV by 160 ns. The frequency is still 1.2% high at 160 ns, because vba is 110 mV short of its level and the varactor gates, which lag vba through their 10 kohm once the short window ends, are further off. From 400 ns on vba has settled, and the rest of the drift follows the pair gates' mean, which sits 10 to 20 mV above vgf while the oscillation's amplitude settles and relaxes through the 19 kohm gate resistors. The regulator's window ends at about 0.55 us at ss and now moves vfilt by 1 mV and vba by 2 mV. The frequency does not reach 0.05% inside the 640 ns run; extrapolating the last three points gives about 0.8 us.

| After enable | 120 ns | 160 ns | 200 ns | 240 ns | 320 ns | 400 ns | 480 ns | 560 ns | 640 ns |
|---|---|---|---|---|---|---|---|---|---|
| tt, frequency error | +1.49% | +1.20% | +0.93% | +0.67% | +0.31% | +0.13% | +0.09% | +0.07% | +0.06% |
| tt, vgf against vg | -7 mV | +10 mV | +6 mV | +5 mV | +3 mV | +12 mV | +9 mV | +9 mV | +10 mV |
| tt, vba | 0.918 V | 0.965 V | 0.989 V | 1.001 V | 1.021 V | 1.027 V | 1.021 V | 1.023 V | 1.025 V |

At tt the picture is the same, shifted by about 40 ns. The windows end near 0.4 us, where vgf takes up the gates' offset (+12 mV) and vba dips by 6 mV. That offset then relaxes through the 2 us gate filter.

The run at ff (`python3 benches/dev/osc_bias_settle.py v9 --oscillating --corner ff --stop 480e-9`) failed the tool's check, because the operating point with the oscillator disabled needed source stepping at ff with the start state taken at tt. Read from its waveform anyway, and so only an indication, it gives:

| After enable | 120 ns | 160 ns | 200 ns | 240 ns | 320 ns | 400 ns | 480 ns |
|---|---|---|---|---|---|---|---|
| ff, frequency error | +1.22% | +0.85% | +0.52% | +0.31% | +0.13% | +0.09% | +0.06% |
| ff, vgf against vg | +8 mV | +4 mV | +3 mV | +3 mV | +7 mV | +6 mV | +8 mV |

A start state of its own for ff is needed before that corner counts.

## What the circuit reaches

The target is missed at every corner. At 160 ns the frequency reads +1.2% at tt and ss and about +0.85% at ff, against 1.5% high and no oscillation at all before 370 ns with the cells as they were. The error falls below 0.1% at about 0.45 us at tt and 0.5 us at ss, and it is still +0.06% and +0.07% at 640 ns. The rest of it is set by two slow things that the window cannot reach without loading the tank: the varactor gates, which charge through their 10 kohm from vba, and the pair gates' mean, which settles with the oscillation's amplitude through 19 kohm. Bypassing either for longer loaded the nodes and rectified their swing.

The start-up sequencer needs about 0.8 us before the search, about 80 reference cycles, so its oscillator step now lasts 128 cycles (1.28 us, `OSC_CYCLES` in the logic's package) instead of 16. That adds 1.12 us to a cold lock against the 20 us row.

The first logic bench run with the longer step failed 8 checks in the two cases with a target below every band. The bench allowed the sequencer 64 + 16 cycles before the search, so its run ended before the fifth count of code 0000. The bench's allowance is now 64 + 128 cycles, and `make logic` passes every check (42 runs, outside_flagged 4).
