* oscillator bench start state
* Operating point of the bench's deck at tt in band 0 at vtune 0.35 V, leaving out the divider and
* the bank's gate lines, which change with the band. With it every corner converges directly,
* where ff alone needed gmin stepping.
.nodeset v(clkn)=0.9150 v(clkp)=0.9150 v(div)=0.0000 v(iba)=0.8261 v(ibb)=0.8261 v(ibc)=0.8261
.nodeset v(ibcp)=1.8000 v(ibd)=0.8261 v(ibo)=0.8057 v(ibr)=0.7981 v(ibx)=0.8261 v(outn)=1.5872
.nodeset v(outp)=1.5872 v(x1.a_n)=0.2043 v(x1.a_p)=0.2043 v(x1.b_n)=0.2044 v(x1.b_p)=0.2044 v(x1.ct_a)=0.2061
.nodeset v(x1.ct_b)=0.2061 v(x1.dum_n)=1.5872 v(x1.dum_p)=1.5872 v(x1.ta_n)=0.2043 v(x1.ta_p)=0.2043 v(x1.tb_n)=0.2044
.nodeset v(x1.tb_p)=0.2044 v(x1.vba)=1.1528 v(x1.vbb)=1.1528 v(x1.xbank.da0)=0.1607 v(x1.xbank.da1)=0.1607 v(x1.xbank.da2)=0.1607
.nodeset v(x1.xbank.db0)=0.1607 v(x1.xbank.db1)=0.1607 v(x1.xbank.db2)=0.1607 v(x1.xbank.sa0)=0.1607 v(x1.xbank.sa1)=0.1607 v(x1.xbank.sa2)=0.1607
.nodeset v(x1.xbank.sb0)=0.1607 v(x1.xbank.sb1)=0.1607 v(x1.xbank.sb2)=0.1607 v(x1.xbank.vsd)=0.1607 v(x1.xbank.wa0)=0.1607 v(x1.xbank.wa1)=0.1607
.nodeset v(x1.xbank.wa2)=0.1607 v(x1.xbank.wb0)=0.1607 v(x1.xbank.wb1)=0.1607 v(x1.xbank.wb2)=0.1607 v(x1.xbank.ws1n)=0.2043 v(x1.xbank.ws1p)=0.2043
.nodeset v(x1.xbank.ws2n)=0.2043 v(x1.xbank.ws2p)=0.2043 v(x1.xbank.xba0d.rb)=0.1607 v(x1.xbank.xba0s.rb)=0.1607 v(x1.xbank.xba1d.rb)=0.1607 v(x1.xbank.xba1s.rb)=0.1607
.nodeset v(x1.xbank.xba2d.rb)=0.1607 v(x1.xbank.xba2s.rb)=0.1607 v(x1.xbank.xbb0d.rb)=0.1607 v(x1.xbank.xbb0s.rb)=0.1607 v(x1.xbank.xbb1d.rb)=0.1607 v(x1.xbank.xbb1s.rb)=0.1607
.nodeset v(x1.xbank.xbb2d.rb)=0.1607 v(x1.xbank.xbb2s.rb)=0.1607 v(x1.xbank.xra0.rb)=0.1607 v(x1.xbank.xra1.rb)=0.1607 v(x1.xbank.xra2.rb)=0.1607 v(x1.xbank.xrb0.rb)=0.1607
.nodeset v(x1.xbank.xrb1.rb)=0.1607 v(x1.xbank.xrb2.rb)=0.1607 v(x1.xbank.xrs1n.rb)=0.2043 v(x1.xbank.xrs1p.rb)=0.2043 v(x1.xbank.xrs2n.rb)=0.2043 v(x1.xbank.xrs2p.rb)=0.2043
.nodeset v(x1.xbank.xrsdb.rb)=0.1506 v(x1.xbank.xrsdt.rb)=1.7899 v(x1.xcoila.xin)=0.2043 v(x1.xcoila.xip)=0.2043 v(x1.xcoila.xon)=0.2043 v(x1.xcoila.xop)=0.2043
.nodeset v(x1.xcoilb.xin)=0.2044 v(x1.xcoilb.xip)=0.2044 v(x1.xcoilb.xon)=0.2044 v(x1.xcoilb.xop)=0.2044 v(x1.xcore.dg)=0.6688 v(x1.xcore.en_b)=0.0000
.nodeset v(x1.xcore.ga_n)=1.1528 v(x1.xcore.ga_p)=1.1528 v(x1.xcore.gan)=0.7883 v(x1.xcore.gap)=0.7883 v(x1.xcore.gb_n)=1.1528 v(x1.xcore.gb_p)=1.1528
.nodeset v(x1.xcore.gbn)=0.7883 v(x1.xcore.gbp)=0.7883 v(x1.xcore.sa)=0.0370 v(x1.xcore.sb)=0.0372 v(x1.xcore.vg)=0.7883 v(x1.xcore.xran.rb)=1.1528
.nodeset v(x1.xcore.xrap.rb)=1.1528 v(x1.xcore.xrbn.rb)=1.1528 v(x1.xcore.xrbp.rb)=1.1528 v(x1.xcore.xrga.rb)=0.0153 v(x1.xcore.xrgan.rb)=0.7883 v(x1.xcore.xrgap.rb)=0.7883
.nodeset v(x1.xcore.xrgb.rb)=0.0153 v(x1.xcore.xrgbn.rb)=0.7883 v(x1.xcore.xrgbp.rb)=0.7883 v(x1.xcore.xroa.rb)=1.1392 v(x1.xcore.xrob.rb)=1.1392 v(x1.xcore.xrvg.rb)=0.7739
.nodeset v(x1.xcore.xvan.cg_int1)=0.0000 v(x1.xcore.xvan.p2)=0.3500 v(x1.xcore.xvap.cg_int1)=0.0000 v(x1.xcore.xvap.p2)=0.3500 v(x1.xcore.xvbn.cg_int1)=-0.0000 v(x1.xcore.xvbn.p2)=0.3500
.nodeset v(x1.xcore.xvbp.cg_int1)=-0.0000 v(x1.xcore.xvbp.p2)=0.3500 v(x1.xreg.bn)=0.7815 v(x1.xreg.bp)=0.4331 v(x1.xreg.d1)=0.8617 v(x1.xreg.en_b)=0.0000
.nodeset v(x1.xreg.gp)=0.5096 v(x1.xreg.sense)=0.2061 v(x1.xreg.tail)=1.4295 v(x1.xreg.vref)=0.2135 v(x1.xreg.xrref.rb)=0.1994 v(x1.xreg.xrsa.rb)=0.2061
.nodeset v(x1.xreg.xrsb.rb)=0.2061 v(x1.xtapa.gn)=1.2003 v(x1.xtapa.gp)=1.2003 v(x1.xtapa.tail)=0.3297 v(x1.xtapa.vcm)=1.2003 v(x1.xtapa.xrcb.rb)=1.1806
.nodeset v(x1.xtapa.xrct.rb)=1.7803 v(x1.xtapa.xrin.rb)=1.2003 v(x1.xtapa.xrip.rb)=1.2003 v(x1.xtapa.xrln.rb)=1.7541 v(x1.xtapa.xrlp.rb)=1.7541 v(x1.xtapb.gn)=1.2003
.nodeset v(x1.xtapb.gp)=1.2003 v(x1.xtapb.tail)=0.3297 v(x1.xtapb.vcm)=1.2003 v(x1.xtapb.xrcb.rb)=1.1806 v(x1.xtapb.xrct.rb)=1.7803 v(x1.xtapb.xrin.rb)=1.2003
.nodeset v(x1.xtapb.xrip.rb)=1.2003 v(x1.xtapb.xrln.rb)=1.7541 v(x1.xtapb.xrlp.rb)=1.7541 v(xbias.en_b)=0.0000 v(xbias.kick)=0.0000 v(xbias.ngate)=0.8416
.nodeset v(xbias.pgate)=0.5345 v(xbias.sense)=0.0127 v(xbias.source)=0.1172 v(xbias.xcorer.rb)=0.1128 v(xout.xc2c.a_n)=0.8722 v(xout.xc2c.a_p)=0.8722
.nodeset v(xout.xc2c.amp_n)=1.5322 v(xout.xc2c.amp_p)=1.5322 v(xout.xc2c.b_n)=0.8722 v(xout.xc2c.b_p)=0.8722 v(xout.xc2c.c_n)=0.8519 v(xout.xc2c.c_p)=0.8519
.nodeset v(xout.xc2c.tail)=0.6269 v(xout.xc2c.xfb_n.x0.rb)=0.8722 v(xout.xc2c.xfb_p.x0.rb)=0.8722 v(xout.xc2c.xload_n.rb)=1.7644 v(xout.xc2c.xload_p.rb)=1.7644 v(xser.y_n1)=0.0568
.nodeset v(xser.y_n2)=0.0568 v(xser.y_p1)=0.0568 v(xser.y_p2)=0.0568
