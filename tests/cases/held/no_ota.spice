** a cut-down integrator netlist in xschem's layout, for the OTA meter
.subckt integrator inp inn refp refn d[30] d[29] d[28] d[27] d[26] d[25] d[24] d[23] d[22] d[21] d[20] d[19] d[18] d[17] d[16] d[15] d[14] d[13] d[12] d[11] d[10] d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] phi1 phi2 phi1d phi2d vcm vcmi ibias outp outn
+ vdd vss
Xc_i_p vgp outp sky130_fd_pr__cap_mim_m3_1 W=3.31 L=3.31 MF=10 m=10
x_clock phi2d phi2db vdd vss clock_inverter
.ends

.subckt ota inp inn outp outn cmc cmb ibias vdd vss
Xm_src_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W=200.2 nf=44
.ends
