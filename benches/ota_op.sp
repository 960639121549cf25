* ota_op: operating point of ota with its outputs held at the common mode plus a differential offset

.param vcmi = 0.9
.param vcm = 0.6
* output offset per side, V: outp at vcm + vswing and outn at vcm - vswing
.param vswing = 0
.param ibias = 10u

vsupply vdd 0 {vdd}
vground vss 0 0
iref vdd ibias {ibias}

xdut inp inn outp outn cmc cmb ibias vdd vss ota

* Two ideal bench loops: the common mode onto cmc (a high output raises cmc), and the
* difference onto the inputs (inp above inn raises outp), each with a gain of 20 on the OTA's own.
bcm cmc 0 v = v(cmb) + 20 * ((v(outp) + v(outn)) / 2 - vcm)
bdiff dm 0 v = 20 * (2 * vswing - (v(outp) - v(outn)))
binp inp 0 v = vcmi + v(dm) / 2
binn inn 0 v = vcmi - v(dm) / 2

.control
set num_threads = 1
op
.endc

.end
