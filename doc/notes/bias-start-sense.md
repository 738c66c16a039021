# Bias start-up released before the amplifier could act

This note describes the bandgap bias, which was built on a branch and not taken (see the design note on the bias current over the whole range). The landed bias is a beta multiplier.

The first cut of the bandgap bias sensed the start on the amplifier's tail gate (ngate), as the beta multiplier had. Two faults showed in operating-point runs of the bias with one diode load (dev deck, tt, ss and ff headers at -40, 27 and 125 C).

At tt, -40 C the sense node sat at 0.64 V, because a 0.5/4 sense device could not hold it against the 1 uA pull-up. The kick device then conducted and added its own current to the mirror gate, so the cold current read 24.0 uA where the core alone gave 21.1 uA, and the temperature fit was wrong.

At ss, high R, -40 C, an operating point started from 0.17 V on A and B settled at 1.9 uA. The tail gate had already passed the sense threshold, so the kick was off, but A and B at 0.17 V left the lvt pair cut off, the tail carried nothing and the mirror gate floated.

The sense device's gate now sits on A, and the device is 4/1. The kick stays on until A passes a regular NMOS threshold, which at every corner lies above the lvt pair's, so the pair conducts when the kick lets go. Once running, A is 0.55 to 0.85 V and the sense node stays under 30 mV, so the kick device (now L = 1) leaks nothing measurable. Started from the 0.17 V state, the operating point reaches the bandgap state at ss (-40 and 27 C), ff (-40 and 125 C) and tt, and the bias bench starts at all 135 points of the whole-range sweep.
