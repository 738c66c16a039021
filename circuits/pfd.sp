* pfd
.subckt pfd vddd vss ref div up upb dn dnb early

* buffer the inputs
xrefbuf ref vss vss vddd vddd ref_clk sky130_fd_sc_hd__clkbuf_2
xdivbuf div vss vss vddd vddd div_clk sky130_fd_sc_hd__clkbuf_2

* detect the edges
xupff ref_clk vddd reset_b vss vss vddd vddd up_q sky130_fd_sc_hd__dfrtp_1
xdnff div_clk vddd reset_b vss vss vddd vddd dn_q sky130_fd_sc_hd__dfrtp_1

* reset both flip-flops
* The reset is taken from the flip-flop outputs, ahead of the output drivers, because every
* picosecond of overlap turns the pump's up/dn mismatch into phase offset. The clkbuf_1 stays,
* as without it a 20 ps error reaches the pins 6 ps too wide.
xrstnand up_q dn_q vss vss vddd vddd rst_nand sky130_fd_sc_hd__nand2_1
xrstdly rst_nand vss vss vddd vddd reset_b sky130_fd_sc_hd__clkbuf_1
cwire_reset reset_b vss 3f $ wire 30 um

* drive up and upb
xupinv1 up_q vss vss vddd vddd up_qb sky130_fd_sc_hd__clkinv_1
xupinv2 up_qb vss vss vddd vddd up sky130_fd_sc_hd__clkinv_4
xuptgn up_q vddd up_pass vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.3 slows the fall to the clkinv_1, skew under 8 ps
xuptgp up_q vss up_pass vddd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches clkinv_1 rise, skew under 11 ps
xupbinv up_pass vss vss vddd vddd upb sky130_fd_sc_hd__clkinv_4

* drive dn and dnb
xdninv1 dn_q vss vss vddd vddd dn_qb sky130_fd_sc_hd__clkinv_1
xdninv2 dn_qb vss vss vddd vddd dn sky130_fd_sc_hd__clkinv_4
xdntgn dn_q vddd dn_pass vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ L 0.3 slows the fall to the clkinv_1, skew under 8 ps
xdntgp dn_q vss dn_pass vddd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches clkinv_1 rise, skew under 11 ps
xdnbinv dn_pass vss vss vddd vddd dnb sky130_fd_sc_hd__clkinv_4

* sample the lock window
* Data and clock of each sampling flip-flop come from the pins, so the detector's clock-to-Q cancels.
xupdly1 up vss vss vddd vddd up_mid sky130_fd_sc_hd__dlygate4sd3_1
xupdly2 up_mid vss vss vddd vddd up_late sky130_fd_sc_hd__clkdlybuf4s25_1
xdndly1 dn vss vss vddd vddd dn_mid sky130_fd_sc_hd__dlygate4sd3_1
xdndly2 dn_mid vss vss vddd vddd dn_late sky130_fd_sc_hd__clkdlybuf4s25_1
xupsample dn up_late vss vss vddd vddd up_seen sky130_fd_sc_hd__dfxtp_1
xdnsample up dn_late vss vss vddd vddd dn_seen sky130_fd_sc_hd__dfxtp_1
xearly up_seen dn_seen vss vss vddd vddd early sky130_fd_sc_hd__or2_1

.ends pfd
