* output buffer
.subckt outbuf vdda vss in_p in_n clk_p clk_n ib_out

* converter into the serializer
xc2c vdda vss in_p in_n clk_p clk_n ib_out cml2cmos
.ends outbuf
