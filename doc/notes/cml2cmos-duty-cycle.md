# CML to CMOS buffer with slow inner stages

The first converter (first inverters 0.7/1.9 um, second 1.8/4.8 um, drivers 5/13 um) reached full swing at its outputs into the serializer load at 3.2 GHz, but its inner stages did not. The second stage swung only 0.19 to 1.43 V, each partial stage bent the duty cycle, and the output had 51.7 % with 20 to 80 % edges of 68 ps (dev deck `build/dev/div/outbuf_tt.sp`, tt).

The first inverters are now 1.5/3.9 um, the second 3/7.8 um and the drivers 8/20 um. The output duty cycle is 50.1 % at tt, 50.8 % at ss and 48.7 % at ff, for 4.0 mW at tt.
