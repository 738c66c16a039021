# Centre-tap regulator

osc_reg holds both centre taps at Vct. The reference is the bias block's 20 uA (its own ib_reg output) into 10 kohm of res_high_po, filtered by 2 pF. A PMOS pair compares it with the mean of the two taps, taken through two 2 kohm resistors, because both inputs sit near 0.2 V. Its NMOS mirror drives the gates of the two PMOS pass devices, which are sized 200 um and 232 um in the ratio of the cores' currents so that one amplifier serves both taps.

The dominant pole is at the pass gates, where 0.8 pF of MIM ties them to vdda. Above that pole the gates follow a supply ripple, so the pass current, and with it Vct, does not. Each tap carries 10 pF of MIM to ground, which takes the cores' second-harmonic current (2.5 ohm at 6.4 GHz) and puts the output pole, with the cores' DC load of about 46 ohm, near 350 MHz. When en is low, the pass gates are pulled to vdda and the amplifier's mirror is held off. Two more copies of the mirror (L = 1 um, 20 uA each) feed the varactor bias resistors of the cores (ports vba and vbb), because they hold their current against a supply ripple.

The loop's stability was not checked by its own AC run. The oscillator runs at every band, the start from rest and the ripple run at tt show no ringing of the taps, and the bench prints `osc.vct_v`.
