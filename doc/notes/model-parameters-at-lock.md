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
