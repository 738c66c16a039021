* divider chain
.subckt divider vdda vss in_p in_n div rst ib_div ib_c2c

* cml divide by 2
xcml vdda vss in_p in_n half_p half_n ib_div div_cml
cwire_half_p half_p vss 4f $ estimated wire load, 40 um
cwire_half_n half_n vss 4f $ estimated wire load, 40 um

* conversion to cmos
* The unused converter output gets the same wire as the used one, to keep
* the two sides of the converter equally loaded.
xc2c vdda vss half_p half_n clk1 clk1_unused ib_c2c cml2cmos
cwire_clk1 clk1 vss 3f $ estimated wire load, 30 um
cwire_clk1_unused clk1_unused vss 3f $ estimated wire load, 30 um

* tspc stages, divide by 16
xtspc1 vdda vss clk1 clk2 clk2_b rst div_tspc
xtspc2 vdda vss clk2 clk3 clk3_b rst div_tspc
xtspc3 vdda vss clk3 clk4 clk4_b rst div_tspc
xtspc4 vdda vss clk4 div_stage div_b rst div_tspc
cwire_clk2 clk2 vss 2.5f $ estimated wire load, 25 um
cwire_clk3 clk3 vss 2.5f $ estimated wire load, 25 um
cwire_clk4 clk4 vss 2.5f $ estimated wire load, 25 um

* drive the route to the pfd
xdrive vdda vss div_stage div div_drive
cwire_div_stage div_stage vss 1f $ estimated wire load, 10 um, driver beside the last stage
cwire_div div vss 10f $ estimated wire load, 100 um
.ends divider
