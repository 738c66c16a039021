# Synthetic loop plant for the logic bench

# Sixteen bands from 2.87 to 3.52 GHz at the preset vtune, each 1.348% above the last (about
# 3.45 counts in 256), except the mode boundary from band 7 to band 8, which is 1.75% (4.5 counts).
# The wider step lets a correct search end 2 to 3 counts from its target.
[oscillator]
preset_v = 0.85
centres_ghz = [2.8686, 2.9073, 2.9465, 2.9862, 3.0265, 3.0672, 3.1086, 3.1505,
               3.2056, 3.2488, 3.2926, 3.3370, 3.3820, 3.4276, 3.4738, 3.5206]

# S-shaped curve 3.2 GHz (1 + 0.0265 tanh((v - 0.85)/0.5)), scaled to each band through its
# frequency at the preset vtune. Kvco is 170 MHz/V at 0.85 V and about 95 MHz/V at 0.4 and 1.3 V.
[oscillator.curve]
vtune_v = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9,
           1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8]
f_ghz = [3.12068, 3.12324, 3.12693, 3.13212, 3.13926, 3.14875, 3.16081, 3.17530, 3.19155, 3.20845,
         3.22470, 3.23919, 3.25125, 3.26074, 3.26788, 3.27307, 3.27676, 3.27932, 3.28109]

# Filter near the model bench's figures at tt. Icp = pump_unit (1 + trim/16) is 450 uA at code 2.
[loop]
pump_unit = 400e-6
kvco = 170e6
r1 = 6.2e3
c1 = 56e-12
c2 = 1.3e-12
r3 = 8e3
c3 = 0.4e-12
cvt = 0.3e-12
n = 32

[detector]
window = 0.5e-9
