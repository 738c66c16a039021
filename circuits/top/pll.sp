* pll
.subckt pll vdda vddd vss ref_in en mode bank0 bank1 bank2 trim0 trim1 trim2 trim3 preset hold rst clk_p clk_n vtune div up dn early

* bias
xbias vdda vss en ib_osc ib_tapa ib_tapb ib_div ib_c2c ib_out ib_cp bias

* oscillator and divider
xosc vdda vss vtune en mode bank0 bank1 bank2 ib_osc ib_tapa ib_tapb osc_p osc_n oscillator
xdiv vdda vss osc_p osc_n div rst ib_div ib_c2c divider

* detector, pump and filter
xpfd vddd vss ref_in div up upb dn dnb early pfd
xcp vdda vss up upb dn dnb trim0 trim1 trim2 trim3 preset hold pump ib_cp cp
xlpf pump vtune vss lpf

* output
xout vdda vss osc_p osc_n clk_p clk_n ib_out outbuf
xload vss vddd clk_p clk_n serializer_load
.ends pll
