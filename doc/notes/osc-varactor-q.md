# Varactor Q of cap_var_lvt at 3.2 GHz

The first varactor, cap_var_lvt W=5 L=0.5, has a Q of only 2.3 at 3.2 GHz in the PDK model, because the n-well resistance under a long gate is large. The kit's own gate resistance term peaks in the C-V transition, where the band centre sits.

A sweep of width and length at 3.2 GHz (build/dev/osc/varq.sp, tt) gave Q 8 in the transition and 12 to 20 in accumulation for W=1 L=0.25, with a C ratio of about 2.2. That unit is used with vm=104 (core A) and vm=121 (core B), behind MIM coupling capacitors 17 times the varactor maximum (see the note on Kvco roll-off). Note that the short gate leaves a large fixed part, so the varactor branches carry about 0.6 pF that does not tune.
