# Model parameters measured away from the lock point

The model's loop gain and filter were taken from runs that did not match the loop in lock. The vtune capacitance came from one AC run with mode and bank at 0 for every band, with the core at rest. Icp was simulated at codes 0, 8 and 15 and interpolated at the preset vtune rather than at the lock vtune. C2 was fitted on the filter alone, so the pump's output node was missing from it. The preset voltage was computed as 2.8/6.0 of the supply instead of being measured. The trim code was the one that the model found best for each band, which no hardware table has to agree with.

Each of these is now measured at the lock point of the band in use, in the model bench:

| Parameter | Run |
|---|---|
| Preset vtune | operating point of the pump and filter with preset asserted |
| Kvco | local slope of the band's nine-point tuning curve at its lock vtune |
| Vtune capacitance | the oscillator's load at the lock vtune, in the band in use |
| Icp | mean of UP and DN at the lock vtune, at the table's code for the band |
| R1, C1, C2, R3, C3 | AC run of the pump and filter together, fitted from the pump's output node, at the lock vtune |
| Trim code | `TRIM_RESET` in the logic's package, read from `rtl/fogel_pkg.sv` |

Because the idle pump leaves its output without a DC path, the AC run holds the operating point with a 1 MH coil from a source at the lock vtune and starts its sweep at 100 kHz, where the coil is open.

The trim table is written by `benches/trim_table.py` from the oscillator and pump at tt. The search picks a band whose frequency at the preset vtune lies within half a step of the target, so each entry assumes the band locks at the preset vtune with the tank set by L and the target frequency. Kvco there is the band's own slope scaled by the cube of the target over the band's own frequency, since a corner moves the fixed capacitance and leaves the varactor. The code is then the one whose Icp times Kvco lies nearest `TARGET_GAIN`. Run the script again whenever the oscillator or the pump changes:

    signoff sim signoff/fogel.toml model --corner tt
    build/venv/bin/python benches/trim_table.py --run build/signoff/fogel.sim.model/spec/model/tt

The committed table was made from the present blocks. With their pump (I0 about 490 uA) the mid-window slope of about 170 MHz/V needs less current than code 0 gives, so bands 0 to 8 sit at code 0 and bands 0 to 5 stay 2 to 12% above the target gain.

## Figures with the present blocks

The model bench was run once at each corner (`signoff sim signoff/fogel.toml model --corner tt`, then `ss` and `ff`) with the committed table. The oscillator's load at vtune still comes from the AC run at rest with mode and bank at 0, because the oscillator bench that measures it in the band in use is being rebuilt.

| Corner | Bands (97.5, 100, 102.5 MHz) | Codes | Kvco at lock (MHz/V) | C2 with the pump (pF) | Crossover (MHz) | Margin (deg) | -3 dB (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 5, 8, 10 | 0, 0, 1 | 151, 175, 180 | 1.57 | 2.27 to 2.79 | 57.9 | 3.74 to 4.84 | 1.38 |
| ss | 9, 11, 13 | 1, 1, 2 | 131, 119, 121 | 1.74 | 1.83 to 2.00 | 62.5 | 2.90 to 3.25 | 1.23 |
| ff | 0, 3, 6 | 0, 0, 0 | 171, 179, 184 | 1.41 | 2.69 to 2.88 | 57.1 | 4.59 to 4.98 | 1.60 |

The pump's output node adds about 0.57 pF to C2 at tt, which moves the filter's high pole down and costs about 3 degrees against the earlier fit of the filter alone. At ss the least bandwidth sits 2% above its 1.8 MHz limit. The varactor's own slope is lower at ss than the f-cubed scaling of the tt curve assumes, and the table, which is one table for every corner, cannot follow that.
