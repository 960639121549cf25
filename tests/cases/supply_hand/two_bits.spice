* two-bit integrator in the form of Magic's extraction: every toggled net by its devices, wiring on each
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
C6 x_up[0]_gnb__a_40_2t0 vss 1f
C7 x_up[0]_x_refn_nand_mid vss 0.1f
R0 x_up[0]_gp__a_10_20t0 x_up[0]_gp__a_10_20t1 12.5
R1 x_up[0]_gnb x_up[0]_gnb__a_40_2t0 20
* unit p1, bit d[1], inverse db[1]
X20 refp x_up[1]_gp x_up[1]_tp vdd sky130_fd_pr__pfet_01v8_lvt w=3.76 l=0.35
X21 x_up[1]_tp x_up[1]_gp refp vdd sky130_fd_pr__pfet_01v8_lvt w=3.76 l=0.35
X22 x_up[1]_gp d[1] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X23 x_up[1]_gp phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=3.74 l=0.15
X24 x_up[1]_gp d[1]__label30xt2 x_up[1]_x_nand_mid vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15
X25 x_up[1]_x_nand_mid phi2d vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15
X26 x_up[1]_tp x_up[1]_gn refn vss sky130_fd_pr__nfet_01v8_lvt w=2.54 l=0.35
X27 refn x_up[1]_gn x_up[1]_tp vss sky130_fd_pr__nfet_01v8_lvt w=2.54 l=0.35
X28 x_up[1]_gn x_up[1]_gnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.89 l=0.15
X29 x_up[1]_gn x_up[1]_gnb vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
X30 x_up[1]_gnb db[1] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X31 x_up[1]_gnb phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.64 l=0.15
X32 x_up[1]_gnb db[1] x_up[1]_x_refn_nand_mid vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X33 x_up[1]_x_refn_nand_mid phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
C20 x_up[1]_gp vss 3f
C21 x_up[1]_x_nand_mid vss 0.5f
C22 x_up[1]_gn vss 4f
C23 x_up[1]_gnb vss 1.2f
C24 x_up[1]_x_refn_nand_mid vss 0.2f
* unit n0, bit db[0], inverse d[0]
X40 refp x_un[0]_gp x_un[0]_tp vdd sky130_fd_pr__pfet_01v8_lvt w=3.76 l=0.35
X41 x_un[0]_tp x_un[0]_gp refp vdd sky130_fd_pr__pfet_01v8_lvt w=3.76 l=0.35
X42 x_un[0]_gp db[0]__a_5_3t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X43 x_un[0]_gp phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=3.74 l=0.15
X44 x_un[0]_gp db[0] x_un[0]_x_nand_mid vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15
X45 x_un[0]_x_nand_mid phi2d vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15
X46 x_un[0]_tp x_un[0]_gn refn vss sky130_fd_pr__nfet_01v8_lvt w=2.54 l=0.35
X47 refn x_un[0]_gn x_un[0]_tp vss sky130_fd_pr__nfet_01v8_lvt w=2.54 l=0.35
X48 x_un[0]_gn x_un[0]_gnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.89 l=0.15
X49 x_un[0]_gn x_un[0]_gnb vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
X50 x_un[0]_gnb d[0] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X51 x_un[0]_gnb phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.64 l=0.15
X52 x_un[0]_gnb d[0] x_un[0]_x_refn_nand_mid vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X53 x_un[0]_x_refn_nand_mid phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
C40 x_un[0]_gp vss 5f
C41 x_un[0]_x_nand_mid vss 0.7f
C42 x_un[0]_gn vss 6f
C43 x_un[0]_gnb vss 1.4f
C44 x_un[0]_x_refn_nand_mid vss 0.3f
* unit n1, bit db[1], inverse d[1]
X60 refp x_un[1]_gp x_un[1]_tp vdd sky130_fd_pr__pfet_01v8_lvt w=3.76 l=0.35
X61 x_un[1]_tp x_un[1]_gp refp vdd sky130_fd_pr__pfet_01v8_lvt w=3.76 l=0.35
X62 x_un[1]_gp db[1] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X63 x_un[1]_gp phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=3.74 l=0.15
X64 x_un[1]_gp db[1] x_un[1]_x_nand_mid vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15
X65 x_un[1]_x_nand_mid phi2d vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15
X66 x_un[1]_tp x_un[1]_gn refn vss sky130_fd_pr__nfet_01v8_lvt w=2.54 l=0.35
X67 refn x_un[1]_gn x_un[1]_tp vss sky130_fd_pr__nfet_01v8_lvt w=2.54 l=0.35
X68 x_un[1]_gn x_un[1]_gnb vdd vdd sky130_fd_pr__pfet_01v8 w=2.89 l=0.15
X69 x_un[1]_gn x_un[1]_gnb vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15
X70 x_un[1]_gnb d[1] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X71 x_un[1]_gnb phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.64 l=0.15
X72 x_un[1]_gnb d[1] x_un[1]_x_refn_nand_mid vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
X73 x_un[1]_x_refn_nand_mid phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
C60 x_un[1]_gp vss 7f
C61 x_un[1]_x_nand_mid vss 0.9f
C62 x_un[1]_gn vss 8f
C63 x_un[1]_gnb vss 1.6f
C64 x_un[1]_x_refn_nand_mid vss 0.4f
* bit inverters
X80 db[0] d[0] vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X81 vss d[0] db[0]__a_5_3t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X82 db[1] d[1] vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
X83 db[1] d[1] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C80 db[0]__a_5_3t0 vss 1.25f
C81 db[0] d[0] 0.25f
C82 db[1] vss 2f
.ends
