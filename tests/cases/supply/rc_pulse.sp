* rc_pulse: a clock pulse charging 100 fF through 1 kOhm, four periods of the port timing; each rising edge takes C V = 120 fC

vphi2 phi2 0 pulse(0 1.2 7.8125n 50p 50p 7.5125n 15.625n)
r1 phi2 gate 1k
c1 gate 0 100f
* charge meter, as in the supply deck
fqphi2 0 qphi2 vphi2 1
cqphi2 qphi2 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt = 12
option method = gear
tran 5p 62.5n 0 200p
wrdata rc_pulse.txt i(vphi2) v(gate) v(qphi2)
.endc

.end
