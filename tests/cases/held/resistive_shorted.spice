** the integrator as resistors: the OTA draws 680 uA from vdd and the rest 12 uA
.subckt integrator inp inn refp refn d[30] d[29] d[28] d[27] d[26] d[25] d[24] d[23] d[22] d[21] d[20] d[19] d[18] d[17] d[16] d[15] d[14] d[13] d[12] d[11] d[10] d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] phi1 phi2 phi1d phi2d vcm vcmi ibias outp outn
+ vdd vss
x_ota vgn vgp outp outn cmc cmb ibias vdd vss ota
rleak vdd vss 100k
vloop vdd vss 0
.ends

.subckt ota inp inn outp outn cmc cmb ibias vdd vss
rsupply vdd vss 2.4k
rtop_p vdd outp 10k
rbottom_p outp vss 10k
rtop_n vdd outn 10k
rbottom_n outn vss 10k
rtop_cmb vdd cmb 10k
rbottom_cmb cmb vss 10k
rcmc cmc vss 1meg
rinp inp vss 1g
rinn inn vss 1g
rbias ibias vss 10k
.ends
