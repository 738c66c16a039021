* div_tspc
.subckt div_tspc vdda vss clk out outb rst

* input latch, transparent with clk low
xp1 s1 outb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x nfet, two in series
xp2 x clk s1 vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x nfet, two in series
xn1 x outb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 45 ps at 5 fF

* precharge stage, evaluates with clk high
* Reset opens the precharge and pulls y low, so outb is driven high with no
* fight in either clock phase and the stage starts from a known state.
xp3 s2 clk vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a 3 GHz cycle
xpr y rst s2 vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series reset, as wide as the precharge
xn2 y x s3 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, two in series
xn3 s3 clk vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, two in series
xnr y rst vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static path only

* output stage, evaluates with clk high
xp4 outb y vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 ps at 5 fF
xn4 outb clk s4 vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, two in series
xn5 s4 y vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, two in series

* output inverter
* outb is the output stage's dynamic node, which holds while clk is low,
* so it must see only a small load.
xon out outb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ next stage's clock, 5 fF
xop out outb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4 x nfet for equal edges
.ends div_tspc
