* settle: full-scale differential step of the integrator in one phase 2, read where phi2 would fall

* levels, load and port timing
.param vcm = 0.6
.param vcmi = 0.9
.param vrefp = 0.9
.param vrefn = 0.3
.param cload = 0.15p
.param ibias = 10u
.param fall1 = 5.8125n
.param fall1d = 5.9625n
.param rise2 = 7.8125n
.param fall2 = 15.375n
.param hold = 60n
.param edge = 0.05n

* direction of the step: 1 takes outp - outn from -0.3 V to +0.3 V (code 11 with a positive
* input), -1 from +0.3 V to -0.3 V (code 20 with a negative input)
.param dir = 1
.param vin = {0.6 / 31}
.param dlevel = {vdd * (1 - dir) / 2}

vsupply vdd 0 {vdd}
vground vss 0 0
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vinp inp 0 {vcm + dir * vin / 2}
vinn inn 0 {vcm - dir * vin / 2}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
iref vdd ibias {ibias}

* One clocked phase 1 and phase 2, and phi2 then stays high for the hold. No source has an edge
* after phi2 rises, because a breakpoint in the hold can stall the transient.
vphi1 phi1 0 pwl(0 {vdd} {fall1} {vdd} {fall1 + edge} 0)
vphi1d phi1d 0 pwl(0 {vdd} {fall1d} {vdd} {fall1d + edge} 0)
vphi2 phi2 0 pwl(0 0 {rise2} 0 {rise2 + edge} {vdd})
vphi2d phi2d 0 pwl(0 0 {rise2} 0 {rise2 + edge} {vdd})

* d[10:0] high and d[30:20] low in both directions; d[19:11] on dmid, low for code 11 and high
* for code 20. The bits are level from the start, well before phi2 rises.
vdmid dmid 0 {dlevel}

xdut inp inn refp refn vss vss vss vss vss vss vss vss vss vss vss dmid dmid dmid dmid dmid dmid dmid dmid dmid vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd phi1 phi2 phi1d phi2d vcm vcmi ibias outp outn vdd vss integrator

clp outp vss {cload}
cln outn vss {cload}

* The integrator's own balance: an operating point with the CMFB's DC relation as a stand-in on
* cmc and the virtual grounds at vcmi, switched off (standin = 0) before the transient
.param standin = 1
.param out0 = {vcm}
.param cmc0 = {vcm}
bbalance_cmc xdut.cmc 0 i = {standin} * (v(xdut.cmc) - v(xdut.cmb) - (v(outp) + v(outn)) / 2 + {vcm})
bbalance_vgp xdut.vgp 0 i = {standin} * (v(xdut.vgp) - {vcmi})
bbalance_vgn xdut.vgn 0 i = {standin} * (v(xdut.vgn) - {vcmi})

* The outputs start at the far end of the step around the balance. The operating point is solved
* with these nodes held (no uic), so that the other pieces of each extracted net settle too.
.ic v(outp)={out0 - 0.15 * dir} v(outn)={out0 + 0.15 * dir} v(xdut.vgp)={vcmi} v(xdut.vgn)={vcmi} v(xdut.cmc)={cmc0}

.options klu

.control
* one thread a run; ngspice otherwise spreads the BSIM4 devices over two
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
* balance first, then every transient starts from it
op
let out_balance = (v(outp) + v(outn)) / 2
let cmc_balance = v(xdut.cmc)
let cmb_balance = v(xdut.cmb)
let vcm_level = v(vcm)
wrdata balance.txt out_balance cmc_balance cmb_balance vcm_level
alterparam out0 = $&out_balance
alterparam cmc0 = $&cmc_balance
alterparam standin = 0
reset
option method = gear
* fall2 plus the hold, once a direction; reset rebuilds the circuit with the new dir
tran 5p 75.375n 0 200p
wrdata settle_up.txt v(outp) v(outn) v(phi2)
alterparam dir = -1
reset
option method = gear
tran 5p 75.375n 0 200p
wrdata settle_down.txt v(outp) v(outn) v(phi2)
.endc

.end
