* div_drive
.subckt div_drive vdda vss in out

* buffer the last stage
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x minimum, 4 fF on the TSPC output against the route's 10 fF
xp1 mid in vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.4 x nfet for equal edges

* drive the route to the pfd
* This stage is sized for skew, not for speed. The reference reaches its clkbuf_2 with
* 100 ps edges, and the divided clock must reach the identical clkbuf_2 with an edge that
* costs the same delay there, so the detector decides where the phase is read.
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 $ pfet / 2.4, falling edge close to the rising one
xp2 out mid vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2.75 nf=1 ad=0.7975 as=0.7975 pd=6.08 ps=6.08 $ 42 ps rise (20 to 80%) at tt, skew within 4.2 ps of the reference at every corner
.ends div_drive
