* div_cml
.subckt div_cml vdda vss in_p in_n out_p out_n ibias

* bias mirror, 20 uA in, 0.49 mA a latch
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA/um, gm/ID 9.5 at L 0.5
xtail_m tail_m ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=46 nf=8 ad=6.67 as=8.337 pd=48.32 ps=60.4 $ 23 x diode, same density
xtail_s tail_s ibias vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=46 nf=8 ad=6.67 as=8.337 pd=48.32 ps=60.4 $ 23 x diode, same density

* clock coupling
* The clock is AC-coupled and re-biased near 1.23 V, because the tap's own
* common mode (about vdda - 0.25 V) leaves the tail mirror in triode.
xrcm_top vdda vcm vss sky130_fd_pr__res_high_po_0p35 l=11 $ divider for vcm 1.23 V, 51 uA
xrcm_bot vcm vss vss sky130_fd_pr__res_high_po_0p35 l=25 $ divider for vcm 1.23 V, 51 uA
xrck_p vcm ck_p vss sky130_fd_pr__res_high_po_0p35 l=20 $ 19 kohm, high-pass corner near 60 MHz
xrck_n vcm ck_n vss sky130_fd_pr__res_high_po_0p35 l=20 $ 19 kohm, high-pass corner near 60 MHz
xcc_p in_p ck_p sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, 8 x the clock pair's gate
xcc_n in_n ck_n sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, 8 x the clock pair's gate

* master latch, tracks with in_p high
* The hold pair is wider than the data pair and the loads are 1.2 kohm, so
* that each latch keeps a loop gain of 1.17 with its tail shared at ff,
* 125 C and low R. Near 1.0 the divider is slow to leave its balanced state.
xrm_p vdda m_p vss sky130_fd_pr__res_high_po w=2 l=6.2 $ 1.2 kohm, 0.59 V swing at 0.49 mA, 0.49 V at ff 125 C low R
xrm_n vdda m_n vss sky130_fd_pr__res_high_po w=2 l=6.2 $ 1.2 kohm, 0.59 V swing at 0.49 mA, 0.49 V at ff 125 C low R
xckm_t m_track ck_p tail_m vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 31 uA/um at balance, steers fully on 0.3 V
xckm_h m_hold ck_n tail_m vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 31 uA/um at balance, steers fully on 0.3 V
xdm_p m_n out_n m_track vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 41 uA/um, gm/ID 8.4
xdm_n m_p out_p m_track vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 41 uA/um, gm/ID 8.4
xhm_p m_n m_p m_hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 31 uA/um, gm/ID 9.6, loop gain 2.4 holding, 1.6 shared at tt
xhm_n m_p m_n m_hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 31 uA/um, gm/ID 9.6, loop gain 2.4 holding, 1.6 shared at tt

* slave latch, tracks with in_n high
xrs_p vdda out_p vss sky130_fd_pr__res_high_po w=2 l=6.2 $ 1.2 kohm, 0.59 V swing at 0.49 mA, 0.49 V at ff 125 C low R
xrs_n vdda out_n vss sky130_fd_pr__res_high_po w=2 l=6.2 $ 1.2 kohm, 0.59 V swing at 0.49 mA, 0.49 V at ff 125 C low R
xcks_t s_track ck_n tail_s vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 31 uA/um at balance, steers fully on 0.3 V
xcks_h s_hold ck_p tail_s vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 31 uA/um at balance, steers fully on 0.3 V
xds_p out_n m_p s_track vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 41 uA/um, gm/ID 8.4
xds_n out_p m_n s_track vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 41 uA/um, gm/ID 8.4
xhs_p out_n out_p s_hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 31 uA/um, gm/ID 9.6, loop gain 2.4 holding, 1.6 shared at tt
xhs_n out_p out_n s_hold vss sky130_fd_pr__nfet_01v8 l=0.15 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 31 uA/um, gm/ID 9.6, loop gain 2.4 holding, 1.6 shared at tt
.ends div_cml
