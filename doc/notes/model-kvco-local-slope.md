# Kvco from a chord across an S-shaped tuning curve

The model took Kvco from a curve through three points (0.4, 0.85 and 1.3 V), which gives the chord across the vtune window. The varactor's curve is S-shaped, so the chord understates the slope where the loop locks. In band 8 at tt the local slope runs 60, 107, 151, 172, 172, 154, 124, 89 and 52 MHz/V from 0.4 to 1.3 V, against a chord of 120 MHz/V. The transistor loop at tt then matched the model only with Icp raised by 1.5, and every bandwidth that the model printed was low by about that factor.

The model bench now measures each band that the search picks at nine vtune points over the window and takes Kvco as the slope of a cubic spline through them, at the vtune where that band runs at N times the reference. A spline is used rather than a monotone cubic, because a monotone cubic sets the slope at each point from the smaller of the neighbouring chords and flattens the top of the S. A curve with fewer than nine points, or one that turns over between its points, stops the bench.

The tests build a curve f0 + A tanh((v - 0.85)/w) whose mid-window slope is 1.4 times its chord. Nine points recover the local slope within 3% at mid-window and 0.2 V off it. The three-point chord misses it by 29%.
