* cmloop: loop gain of the common-mode loop of ota through cmc, the CMFB capacitors as its divider (Tian's probe)

* network and bias; Cs and Ci as in the loopgain bench (phase 2)
.param vcmi = 0.9
.param vcm = 0.575
.param cs = 0.75p
.param ci = 0.25p
.param cload = 0.15p
.param cc = 0.05p
* In phase 2 Csc lies across Cc. The integrator's sizing will set it; until then it is Cc's value.
.param csc = 0.05p
.param kcm = 100
.param ibias = 10u
.param rdc = 1e9

* probe injection, switched between the two runs
.param inj_v = 1
.param inj_i = 0

vsupply vdd 0 {vdd}
vground vss 0 0
vvcmi vcmi 0 {vcmi}
vvref ref 0 {vcm}
iref vdd ibias {ibias}

xdut vgp vgn outp outn cmc cmb ibias vdd vss ota

* phase-2 network, one copy per side; outp returns to vgn
csp vgp ref {cs}
csn vgn ref {cs}
cip outn vgp {ci}
cin outp vgn {ci}
clp outp vss {cload}
cln outn vss {cload}
rdcp vgp vcmi {rdc}
rdcn vgn vcmi {rdc}

* the CMFB divider of phase 2: Cc and Csc from each output to the sense node cms
ccp outp cms {cc}
ccn outn cms {cc}
cscp outp cms {csc}
cscn outn cms {csc}

* The sense node has no DC path. The ideal loop of the other benches sets its DC level through
* rdc, whose pole against the divider lies near 800 Hz, five decades under the crossover (rdc is
* no larger for the reason given in the loopgain bench).
bdc cmdc 0 v = v(cmb) + kcm * ((v(outp) + v(outn)) / 2 - vcm)
rdcm cms cmdc {rdc}

* Tian probe between the sense node and cmc
vx cmc cms dc 0 ac {inj_v}
ix 0 cmc dc 0 ac {inj_i}

.control
* one thread a run; ngspice otherwise spreads the BSIM4 devices over two
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12

op
wrdata cmloop_op.txt v(vdd) v(outp) v(outn) v(cmc) v(cmb)

ac dec 40 10 10g
wrdata cmloop_v.txt v(cmc)

alterparam inj_v = 0
alterparam inj_i = 1
reset
ac dec 40 10 10g
wrdata cmloop_i.txt i(vx)
.endc

.end
