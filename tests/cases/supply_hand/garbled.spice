* two_bits.spice cut short, its last device line garbled
.subckt integrator inp inn refp refn d[1] d[0] phi1 phi2 phi1d phi2d vcm vcmi ibias outp outn vdd vss
* unit p0, bit d[0], inverse db[0]; its refp switch as one device of two fingers
X0 x_up[0]_tp x_up[0]_gp__a_10_20t0 refp__label4xt1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.28 pd=8.2 as=0.64 ps=4.1 w=7.52 l=0.35 nf=2
X1 x_up[0]_gp__a_10_20t1 d[0]__label31xt1 vdd__label1xt1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 vdd__label1xt2 phi2d__label3xt1 x_up[0]_gp__a_10_20t1 vdd sky130_fd_pr__pfet_01v8 w=3.74 l=0.15
X3 x_up[0]_gp d[0] x_up[0]_x_nand_mid__a_12_6t0 vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15
X4 vss__label0xt1 phi2d x_up[0]_x_nand_mid__a_12_6t0 vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15
X5 refn__label5xt1 x_up[0]_gn x_up[0]_tp vss sky130_fd_pr__nfet_01v8_lvt w=2.54 l=0.35
X6 x_up[0]_tp x_up[0]_gn refn vss sky130_fd_pr__nfet_01v8_lvt w=2.54 l=0.35
X7 x_up[0]_gn x_up[0]_gnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.89 l=0.15
X8 vss x_up[0]_gnb__a_40_2t0 x_up[0]_gn vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
X9 x_up[0]_gnb db[0] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X10 x_up[0]_gnb phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.64 l=0.15
X11 x_up[0]_gnb db[0] x_up[0]_x_refn_nand_mid vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X12 x_up[0]_x_refn_nand_mid phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X13 x_up[0]_tp phi1d inp vss sky130_fd_pr__nfet_03v3_nvt w=0.45 l=0.5
X14 bpp x_up[0]_tp sky130_fd_pr__cap_mim_m3_1 l=3.31 w=3.31
C0 x_up[0]_gp__a_10_20t0 vss 1.5f
C1 x_up[0]_gp x_up[0]_tp 0.5f
C2 x_up[0]_gp__a_10_20t0 x_up[0]_gp__a_10_20t1 9f
C3 x_up[0]_x_nand_mid__a_12_6t0 vss 0.3f
C4 x_up[0]_gn vss 2.25f
C5 x_up[0]_gn phi2d 0.75f
X24 x_up[1]_gp d[1]__label30xt2 x_up[1]_x_nand_mid vss sky130_fd_pr__nfet_01v8 w=1.45 l=
.ends
