* loopgain: differential loop gain of ota in the integrator's phase-2 network (Tian's probe)

* network and bias
.param vcmi = 0.9
.param vcm = 0.575
.param vref = 0.6
.param cs = 0.75p
.param ci = 0.25p
.param cload = 0.15p
.param cc = 0.05p
.param kcm = 100
.param ibias = 10u
.param rdc = 1e9

* probe injection, switched between the two runs
.param inj_v = 0.5
.param inj_i = 0

vsupply vdd 0 {vdd}
vground vss 0 0
vvcmi vcmi 0 {vcmi}
vvref ref 0 {vref}
iref vdd ibias {ibias}

xdut inp inn outp outn cmc cmb ibias vdd vss ota

* feedback network, one copy per side; outp returns to inn
csp vgp ref {cs}
csn vgn ref {cs}
cip outn vgp {ci}
cin outp vgn {ci}
clp outp vss {cload}
cln outn vss {cload}
ccp outp cmc {cc}
ccn outn cmc {cc}

* The resistors only set the DC level of the virtual grounds. With 1 pF their pole lies near
* 160 Hz, six decades under the crossover. They are no larger because the operating point is
* converged to ngspice's abstol of 1 pA, which across 1e9 Ohm is 1 mV; at 1e15 Ohm the extracted
* cell's gate wiring left a virtual ground 0.47 V off.
rdcp vgp vcmi {rdc}
rdcn vgn vcmi {rdc}

* continuous common-mode loop standing in for the switched-capacitor CMFB
bcm cmc 0 v = v(cmb) + kcm * ((v(outp) + v(outn)) / 2 - vcm)

* Tian probe between the network node (vg) and the OTA input, in antiphase
vxp inp vgp dc 0 ac {inj_v}
vxn inn vgn dc 0 ac {-inj_v}
ixp 0 inp dc 0 ac {inj_i}
ixn 0 inn dc 0 ac {-inj_i}

.control
* one thread a run; ngspice otherwise spreads the BSIM4 devices over two
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12

op
wrdata loopgain_op.txt v(vdd) v(vgp) v(vgn) v(inp) v(inn) v(outp) v(outn) v(cmc) v(cmb) v(vcmi)

ac dec 40 10 10g
wrdata loopgain_v.txt v(inp) v(inn) v(outp) v(outn)

alterparam inj_v = 0
alterparam inj_i = 0.5
reset
ac dec 40 10 10g
wrdata loopgain_i.txt i(vxp) i(vxn)
.endc

.end
