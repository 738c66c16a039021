* pll
.subckt pll vdda vddd vss ref_in en mode bank0 bank1 bank2 trim0 trim1 trim2 trim3 preset hold rst clk_p clk_n vtune div up dn early

* bias
xbias vdda vss en ib_osc ib_tapa ib_tapb ib_div ib_c2c ib_out ib_cp ib_reg bias

* oscillator and divider
xosc vdda vss vtune en mode bank0 bank1 bank2 ib_osc ib_reg ib_tapa ib_tapb osc_p osc_n oscillator
xdiv vdda vss osc_p osc_n div rst ib_div ib_c2c divider

* detector, pump and filter
xpfd vddd vss ref_in div up upb dn dnb early pfd
xcp vdda vss up upb dn dnb trim0 trim1 trim2 trim3 preset hold pump ib_cp cp
xlpf pump vtune vss lpf

* output
xout vdda vss osc_p osc_n clk_p clk_n ib_out outbuf

* estimated wire loads, 0.1 fF/um
cwire_vtune vtune vss 15f $ 150 um, filter to varactors
cwire_up up vss 5f $ 50 um, detector to pump
cwire_upb upb vss 5f $ 50 um
cwire_dn dn vss 5f $ 50 um
cwire_dnb dnb vss 5f $ 50 um
cwire_osc_p osc_p vss 10f $ 100 um, tap buffer to output buffer
cwire_osc_n osc_n vss 10f $ 100 um
.ends pll
