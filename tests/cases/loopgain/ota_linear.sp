* linear two-stage stand-in for ota: VCCS stages with known poles, for the loopgain bench test
.param lin_gm1 = 1m
.param lin_r1 = 10k
.param lin_c1 = 15f
.param lin_gm2 = 1m
.param lin_ro = 100k
.param lin_co = 50f
.param lin_cin = 0.1p
.param lin_gcm = 1m
.param lin_vos = 0
.param lin_ileak = 0

.subckt ota inp inn outp outn cmc cmb ibias vdd vss
* input capacitance and offset
cinp inp vss {lin_cin}
cinn inn vss {lin_cin}
vos inp inp_int dc {lin_vos}
ileak vss inp dc {lin_ileak}

* first stage, half-circuit gm of lin_gm1 into lin_r1 || lin_c1
g1p vss mp inp_int inn {lin_gm1 / 2}
g1n vss mn inp_int inn {-lin_gm1 / 2}
r1p mp vss {lin_r1}
r1n mn vss {lin_r1}
c1p mp vss {lin_c1}
c1n mn vss {lin_c1}

* second stage into lin_ro || lin_co around an output level of 0.6 V
g2p vss outp mp mn {lin_gm2 / 2}
g2n vss outn mp mn {-lin_gm2 / 2}
vmid mid vss 0.6
rop outp mid {lin_ro}
ron outn mid {lin_ro}
cop outp vss {lin_co}
con outn vss {lin_co}

* common-mode control, cmc above cmb pulls both outputs down
gcmp outp vss cmc cmb {lin_gcm}
gcmn outn vss cmc cmb {lin_gcm}
vcmb cmb vss 0.5
rbias ibias vss 10k
.ends ota
