* integrator_first: fixed DAC code sequence into the integrator with DC inputs, read at each falling edge of phi2

* levels, load and port timing
.param vcm = 0.6
.param vcmi = 0.9
.param vinp = 0.6
.param vinn = 0.6
.param vrefp = 0.9
.param vrefn = 0.3
.param cload = 0.15p
.param ibias = 10u
.param period = 15.625n
.param fall1 = 5.8125n
.param fall1d = 5.9625n
.param rise2 = 7.8125n
.param fall2 = 15.375n
.param fall2d = 15.525n
.param edge = 0.05n

vsupply vdd 0 {vdd}
vground vss 0 0
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vinp inp 0 {vinp}
vinn inn 0 {vinn}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
iref vdd ibias {ibias}

* clocks; phi1 and phi1d are high from the start and rise again at the end of every period
vphi1 phi1 0 pulse({vdd} 0 {fall1} {edge} {edge} {period - fall1 - edge} {period})
vphi1d phi1d 0 pulse({vdd} 0 {fall1d} {edge} {edge} {period - fall1d - edge} {period})
vphi2 phi2 0 pulse(0 {vdd} {rise2} {edge} {edge} {fall2 - rise2 - edge} {period})
vphi2d phi2d 0 pulse(0 {vdd} {rise2} {edge} {edge} {fall2d - rise2 - edge} {period})

* Thermometer codes 16, 14, 17, 15, 15, 16, 15, one a cycle. d[13:0] stay high and d[30:17] low.
* The others change 0.5 ns after phi1 falls, 1.5 ns before phi2 rises.
vd14 d14 0 pwl(0 {vdd} 21.9375n {vdd} 21.9875n 0 37.5625n 0 37.6125n {vdd})
vd15 d15 0 pwl(0 {vdd} 21.9375n {vdd} 21.9875n 0 37.5625n 0 37.6125n {vdd} 53.1875n {vdd} 53.2375n 0 84.4375n 0 84.4875n {vdd} 100.0625n {vdd} 100.1125n 0)
vd16 d16 0 pwl(0 0 37.5625n 0 37.6125n {vdd} 53.1875n {vdd} 53.2375n 0)

xdut inp inn refp refn vss vss vss vss vss vss vss vss vss vss vss vss vss vss d16 d15 d14 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd phi1 phi2 phi1d phi2d vcm vcmi ibias outp outn vdd vss integrator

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

* The operating point of the transient is solved with these nodes held at the balance (no uic),
* so that the other pieces of each extracted net settle too.
.ic v(outp)={out0} v(outn)={out0} v(xdut.vgp)={vcmi} v(xdut.vgn)={vcmi} v(xdut.cmc)={cmc0}

* KLU in place of the default sparse solver: on the RC extraction of the integrator (about 26000
* resistors) one period took over ten minutes with Sparse 1.3 and about one minute with KLU
.options klu

.control
* one thread a run; ngspice otherwise spreads the BSIM4 devices over two
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
* balance first, then the transient starts from it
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
* Gear against stalls at clock edges, and a 50 ps ceiling on the timestep, which keeps the samples
* around each read within the 50 ps that lubeloop.first_transient accepts
option method = gear
* seven periods, one a code
tran 5p 109.375n 0 50p
wrdata first.txt v(outp) v(outn) v(xdut.vgp) v(xdut.vgn) v(xdut.cmc) v(xdut.cmb)
.endc

.end
