* oscillator disabled start state
* Operating point of the enable run at tt in band 8, with the oscillator's en low and the bias block on.
.nodeset v(----)=0.0000 v(Node)=0.0000 v(clkn)=0.9150 v(clkp)=0.9150 v(div)=0.0000 v(iba)=0.8261
.nodeset v(ibb)=0.8261 v(ibc)=0.8261 v(ibcp)=1.8000 v(ibd)=0.8261 v(ibo)=1.8000 v(ibr)=1.8000
.nodeset v(ibx)=0.8261 v(outn)=1.5872 v(outp)=1.5872 v(x1.a_n)=0.2542 v(x1.a_p)=0.2542 v(x1.b_n)=0.2542
.nodeset v(x1.b_p)=0.2542 v(x1.ct_a)=0.2542 v(x1.ct_b)=0.2542 v(x1.dum_n)=1.5872 v(x1.dum_p)=1.5872 v(x1.ta_n)=0.2542
.nodeset v(x1.ta_p)=0.2542 v(x1.tb_n)=0.2542 v(x1.tb_p)=0.2542 v(x1.vba)=0.2542 v(x1.vbb)=0.2542 v(x1.xcoila.xin)=0.2542
.nodeset v(x1.xcoila.xip)=0.2542 v(x1.xcoila.xon)=0.2542 v(x1.xcoila.xop)=0.2542 v(x1.xcoilb.xin)=0.2542 v(x1.xcoilb.xip)=0.2542 v(x1.xcoilb.xon)=0.2542
.nodeset v(x1.xcoilb.xop)=0.2542 v(x1.xcore.dfast)=0.1234 v(x1.xcore.dg)=0.0000 v(x1.xcore.dly)=0.0000 v(x1.xcore.en_b)=1.8000 v(x1.xcore.fe)=0.3593
.nodeset v(x1.xcore.fr)=0.1234 v(x1.xcore.fx)=0.0000 v(x1.xcore.ga_n)=0.2542 v(x1.xcore.ga_p)=0.2542 v(x1.xcore.gan)=0.0000 v(x1.xcore.gap)=0.0000
.nodeset v(x1.xcore.gb_n)=0.2542 v(x1.xcore.gb_p)=0.2542 v(x1.xcore.gbn)=0.0000 v(x1.xcore.gbp)=0.0000 v(x1.xcore.late)=0.0000 v(x1.xcore.late_b)=1.8000
.nodeset v(x1.xcore.sa)=0.0000 v(x1.xcore.sb)=0.0000 v(x1.xcore.vfast)=0.1234 v(x1.xcore.vg)=0.0000 v(x1.xcore.vgf)=0.0000 v(x1.xcore.xran.rb)=0.2542
.nodeset v(x1.xcore.xrap.rb)=0.2542 v(x1.xcore.xrbn.rb)=0.2542 v(x1.xcore.xrbp.rb)=0.2542 v(x1.xcore.xrdl.rb)=0.0000 v(x1.xcore.xrfd.rb)=0.1234 v(x1.xcore.xrff.rb)=0.1234
.nodeset v(x1.xcore.xrga.rb)=0.0000 v(x1.xcore.xrgan.rb)=0.0000 v(x1.xcore.xrgap.rb)=0.0000 v(x1.xcore.xrgb.rb)=0.0000 v(x1.xcore.xrgbn.rb)=0.0000 v(x1.xcore.xrgbp.rb)=0.0000
.nodeset v(x1.xcore.xroa.rb)=0.2542 v(x1.xcore.xrob.rb)=0.2542 v(x1.xcore.xrvf.rb)=0.0000 v(x1.xcore.xrvg.rb)=0.0000 v(x1.xcore.xvan.cg_int1)=0.0000 v(x1.xcore.xvan.p2)=0.8500
.nodeset v(x1.xcore.xvap.cg_int1)=0.0000 v(x1.xcore.xvap.p2)=0.8500 v(x1.xcore.xvbn.cg_int1)=0.0000 v(x1.xcore.xvbn.p2)=0.8500 v(x1.xcore.xvbp.cg_int1)=0.0000 v(x1.xcore.xvbp.p2)=0.8500
.nodeset v(x1.xreg.bn)=0.0506 v(x1.xreg.bp)=1.3480 v(x1.xreg.d1)=0.0660 v(x1.xreg.en_b)=1.8000 v(x1.xreg.gp)=1.4646 v(x1.xreg.sense)=0.2542
.nodeset v(x1.xreg.tail)=1.4340 v(x1.xreg.vfilt)=0.0000 v(x1.xreg.vref)=0.0000 v(x1.xreg.xrfr.rb)=0.0000 v(x1.xreg.xrref.rb)=0.0000 v(x1.xreg.xrsa.rb)=0.2542
.nodeset v(x1.xreg.xrsb.rb)=0.2542 v(x1.xtapa.gn)=1.2003 v(x1.xtapa.gp)=1.2003 v(x1.xtapa.tail)=0.3297 v(x1.xtapa.vcm)=1.2003 v(x1.xtapa.xrcb.rb)=1.1806
.nodeset v(x1.xtapa.xrct.rb)=1.7803 v(x1.xtapa.xrin.rb)=1.2003 v(x1.xtapa.xrip.rb)=1.2003 v(x1.xtapa.xrln.rb)=1.7541 v(x1.xtapa.xrlp.rb)=1.7541 v(x1.xtapb.gn)=1.2003
.nodeset v(x1.xtapb.gp)=1.2003 v(x1.xtapb.tail)=0.3297 v(x1.xtapb.vcm)=1.2003 v(x1.xtapb.xrcb.rb)=1.1806 v(x1.xtapb.xrct.rb)=1.7803 v(x1.xtapb.xrin.rb)=1.2003
.nodeset v(x1.xtapb.xrip.rb)=1.2003 v(x1.xtapb.xrln.rb)=1.7541 v(x1.xtapb.xrlp.rb)=1.7541 v(xbias.en_b)=0.0000 v(xbias.kick)=0.0000 v(xbias.ngate)=0.8416
.nodeset v(xbias.pgate)=0.5345 v(xbias.sense)=0.0127 v(xbias.source)=0.1172 v(xbias.xcorer.rb)=0.1128 v(xdiv.clk1)=0.9150 v(xdiv.clk1_unused)=0.9150
.nodeset v(xdiv.clk2)=0.0000 v(xdiv.clk2_b)=1.8000 v(xdiv.clk3)=0.0000 v(xdiv.clk3_b)=1.8000 v(xdiv.clk4)=0.0000 v(xdiv.clk4_b)=1.8000
.nodeset v(xdiv.div_b)=1.8000 v(xdiv.half_n)=1.5292 v(xdiv.half_p)=1.5292 v(xdiv.xc2c.a_n)=0.8722 v(xdiv.xc2c.a_p)=0.8722 v(xdiv.xc2c.amp_n)=1.5338
.nodeset v(xdiv.xc2c.amp_p)=1.5338 v(xdiv.xc2c.b_n)=0.8722 v(xdiv.xc2c.b_p)=0.8722 v(xdiv.xc2c.c_n)=0.8519 v(xdiv.xc2c.c_p)=0.8519 v(xdiv.xc2c.tail)=0.5778
.nodeset v(xdiv.xc2c.xfb_n.x0.rb)=0.8722 v(xdiv.xc2c.xfb_p.x0.rb)=0.8722 v(xdiv.xc2c.xload_n.rb)=1.7646 v(xdiv.xc2c.xload_p.rb)=1.7646 v(xdiv.xcml.ck_n)=1.2321 v(xdiv.xcml.ck_p)=1.2321
.nodeset v(xdiv.xcml.m_hold)=0.6309 v(xdiv.xcml.m_n)=1.5292 v(xdiv.xcml.m_p)=1.5292 v(xdiv.xcml.m_track)=0.6309 v(xdiv.xcml.s_hold)=0.6309 v(xdiv.xcml.s_track)=0.6309
.nodeset v(xdiv.xcml.tail_m)=0.2986 v(xdiv.xcml.tail_s)=0.2986 v(xdiv.xcml.vcm)=1.2321 v(xdiv.xcml.xrck_n.x0.rb)=1.2321 v(xdiv.xcml.xrck_p.x0.rb)=1.2321 v(xdiv.xcml.xrcm_bot.x0.rb)=1.1979
.nodeset v(xdiv.xcml.xrcm_top.x0.rb)=1.7658 v(xdiv.xcml.xrm_n.rb)=1.7608 v(xdiv.xcml.xrm_p.rb)=1.7608 v(xdiv.xcml.xrs_n.rb)=1.7608 v(xdiv.xcml.xrs_p.rb)=1.7608 v(xdiv.xtspc1.s1)=1.0415
.nodeset v(xdiv.xtspc1.s2)=1.8000 v(xdiv.xtspc1.s3)=0.0000 v(xdiv.xtspc1.s4)=0.6872 v(xdiv.xtspc1.x)=0.0000 v(xdiv.xtspc1.y)=0.0000 v(xdiv.xtspc2.s1)=0.3549
.nodeset v(xdiv.xtspc2.s2)=1.8000 v(xdiv.xtspc2.s3)=0.0000 v(xdiv.xtspc2.s4)=0.0301 v(xdiv.xtspc2.x)=0.0000 v(xdiv.xtspc2.y)=0.0000 v(xdiv.xtspc3.s1)=0.3549
.nodeset v(xdiv.xtspc3.s2)=1.8000 v(xdiv.xtspc3.s3)=0.0000 v(xdiv.xtspc3.s4)=0.0301 v(xdiv.xtspc3.x)=0.0000 v(xdiv.xtspc3.y)=0.0000 v(xdiv.xtspc4.s1)=0.3549
.nodeset v(xdiv.xtspc4.s2)=1.8000 v(xdiv.xtspc4.s3)=0.0000 v(xdiv.xtspc4.s4)=0.0301 v(xdiv.xtspc4.x)=0.0000 v(xdiv.xtspc4.y)=0.0000 v(xout.xc2c.a_n)=0.8722
.nodeset v(xout.xc2c.a_p)=0.8722 v(xout.xc2c.amp_n)=1.5322 v(xout.xc2c.amp_p)=1.5322 v(xout.xc2c.b_n)=0.8722 v(xout.xc2c.b_p)=0.8722 v(xout.xc2c.c_n)=0.8519
.nodeset v(xout.xc2c.c_p)=0.8519 v(xout.xc2c.tail)=0.6269 v(xout.xc2c.xfb_n.x0.rb)=0.8722 v(xout.xc2c.xfb_p.x0.rb)=0.8722 v(xout.xc2c.xload_n.rb)=1.7644 v(xout.xc2c.xload_p.rb)=1.7644
.nodeset v(xser.y_n1)=0.0568 v(xser.y_n2)=0.0568 v(xser.y_p1)=0.0568 v(xser.y_p2)=0.0568  
