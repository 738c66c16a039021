# pfet_01v8_lvt has no model below L = 0.35 um

A pfet_01v8_lvt switch drawn at L = 0.15 um stops ngspice with "could not find a valid modelname", and the run exits with code 1 (tt, `benches/pump.py`). The kit bins this device from L = 0.35 um, so every lvt PMOS in the pump, including the steering switches and pass gates, is drawn at 0.35 um or longer. The regular pfet_01v8 needs about 1.17 V of Vsg at 1 uA/um, which leaves no headroom at 1.71 V, so the lvt device is kept.
