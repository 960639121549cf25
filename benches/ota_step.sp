* ota_step: full-scale differential step of ota in the phase-2 network, read at the falling edge of phi2

* network, port timing and bias
.param vcmi = 0.9
.param vcm = 0.6
.param cs = 0.75p
.param ci = 0.25p
.param cload = 0.15p
.param cc = 0.05p
.param ibias = 10u
.param rdc = 1e9
* each of the two switches in series with Cs, 0.2 ns of RC with 0.75 pF
.param rsw = 133
.param period = 15.625n
.param rise2 = 7.8125n
.param fall2 = 15.375n
.param fall1 = 5.8125n
.param edge = 0.05n
* top-plate moves: cycle 1 takes the output to -0.3 V, cycle 2 across the range to +0.3 V
.param move1 = {0.15 * ci / cs}
.param move2 = {0.3 * ci / cs}

vsupply vdd 0 {vdd}
vground vss 0 0
vvcmi vcmi 0 {vcmi}
iref vdd ibias {ibias}

xdut vgp vgn outp outn cmc cmb ibias vdd vss ota

* two cycles; phi2 of cycle 2 stays high for the hold
vphi1 phi1 0 pwl(0 1.2 {fall1} 1.2 {fall1 + edge} 0 {period} 0 {period + edge} 1.2 {period + fall1} 1.2
+ {period + fall1 + edge} 0)
vphi2 phi2 0 pwl(0 0 {rise2} 0 {rise2 + edge} 1.2 {fall2} 1.2 {fall2 + edge} 0
+ {period + rise2} 0 {period + rise2 + edge} 1.2)
* Cs of each side: bottom plate to vcmi in phase 1 and to the virtual ground in phase 2,
* top plate moved by the DAC at each phi2 rising edge and back in phase 1
vtopp topp 0 pwl(0 {vcm} {rise2} {vcm} {rise2 + edge} {vcm - move1} {period} {vcm - move1}
+ {period + edge} {vcm} {period + rise2} {vcm} {period + rise2 + edge} {vcm + move2})
vtopn topn 0 pwl(0 {vcm} {rise2} {vcm} {rise2 + edge} {vcm + move1} {period} {vcm + move1}
+ {period + edge} {vcm} {period + rise2} {vcm} {period + rise2 + edge} {vcm - move2})
* The hold run (lubeloop.step) puts the '*hold: ' lines in place of the sources they name: phi1
* stays high from the start of cycle 2 and phi2 does not rise again, so that the OTA stays in its
* hold loop from the end of phase 2 of cycle 1 to the end of the run. No source of the hold run
* has an edge after cycle 1, because a breakpoint in that state, even one that changes no level,
* stalls the transient at the bench's common-mode source.
*hold: vphi1 phi1 0 pwl(0 1.2 {fall1} 1.2 {fall1 + edge} 0 {period} 0 {period + edge} 1.2)
*hold: vphi2 phi2 0 pwl(0 0 {rise2} 0 {rise2 + edge} 1.2 {fall2} 1.2 {fall2 + edge} 0)
*hold: vtopp topp 0 pwl(0 {vcm} {rise2} {vcm} {rise2 + edge} {vcm - move1} {period} {vcm - move1} {period + edge} {vcm})
*hold: vtopn topn 0 pwl(0 {vcm} {rise2} {vcm} {rise2 + edge} {vcm + move1} {period} {vcm + move1} {period + edge} {vcm})

rtopp topp tp {rsw}
rtopn topn tn {rsw}
csp tp bpp {cs}
csn tn bpn {cs}
s2p bpp vgp phi2 0 switch
s2n bpn vgn phi2 0 switch
s1p bpp vcmi phi1 0 switch
s1n bpn vcmi phi1 0 switch
.model switch sw vt=0.6 vh=0.05 ron={rsw} roff=1e12

* Ci across the OTA, outn back to the inp side, and the loads
cip outn vgp {ci}
cin outp vgn {ci}
clp outp vss {cload}
cln outn vss {cload}
* Cc goes to ground rather than to cmc: for a differential step cmc is a quiet common-mode node,
* and a capacitor onto the node the B source drives stalls the transient at every switch edge.
ccp outp vss {cc}
ccn outn vss {cc}

* The resistors only set the DC level of the virtual grounds (a time constant of 0.75 ms).
rdcp vgp vcmi {rdc}
rdcn vgn vcmi {rdc}
rdcbp bpp vcmi {rdc}
rdcbn bpn vcmi {rdc}

* common-mode stand-in of unit gain straight onto cmc, as the toolchain notes found stable
bcm cmc 0 v = v(cmb) + ((v(outp) + v(outn)) / 2 - vcm)

* KLU in place of the default sparse solver: on the RC extraction of the ota a run at ss 125 C
* took 146 s in a CI run with Sparse 1.3 and 31 s with KLU, and read 0.2985 % and 0.2981 %
.options klu

.control
* one thread a run; ngspice otherwise spreads the BSIM4 devices over two
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 12
* Gear integration and a 20 ps ceiling on the timestep: without them the transient can stall at a
* clock edge while both switches are open (timestep too small at the common-mode source's branch),
* on the schematic with the trapezoidal rule and on the extracted cell with Gear alone
option method = gear
* two periods and a 50 ns hold after the read; lubeloop.step checks that the output has stopped
* moving over its last 10 ns
tran 5p 81.25n 0 20p
wrdata step.txt v(outp) v(outn) v(vgp) v(vgn)
.endc

.end
