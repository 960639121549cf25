# Test case of the corner check: the committed OTA sizing with lengths, finger counts and currents
# moved by a short random search on the corner check itself. It is not a design.
polarity = "nmos"
reason = "the NMOS pair has 0 points outside the table over the nine points and the PMOS pair 2"

[budget]            # currents in uA, capacitances in pF, time in ns
tail = 210
pair = 105
branch = 135
source = 240
sink = 67.5
cmfb = 67.5
bias = 40
supply = 520
supply_max = 600
gm_ms = 1.750
load = 0.35
beta = 0.2
tau_max = 1
vcmi = 0.9
out_cm = 0.6
swing = 0.15

[role.pair]
kind = "nfet_01v8_lvt"
l = 0.35
wf = 5.00
nf = 18
current = 115.76

[role.tail]
kind = "nfet_01v8_lvt"
l = 1.00
wf = 3.50
nf = 24
current = 231.53

[role.src]
kind = "pfet_01v8_lvt"
l = 1.50
wf = 5.00
nf = 136
current = 244.01

[role.fcas]
kind = "pfet_01v8_lvt"
l = 0.70
wf = 5.00
nf = 40
current = 128.25

[role.rcas]
kind = "nfet_01v8_lvt"
l = 0.35
wf = 3.30
nf = 8
current = 128.25

[role.sink]
kind = "nfet_01v8_lvt"
l = 2.50
wf = 2.17
nf = 54
current = 64.12

[role.cmfb]
kind = "nfet_01v8_lvt"
l = 2.50
wf = 2.17
nf = 50
current = 64.12

[role.b_ndiode]
kind = "nfet_01v8_lvt"
l = 2.00
wf = 0.80
nf = 1
current = 10.00

[role.b_nmir]
kind = "nfet_01v8_lvt"
l = 1.50
wf = 0.80
nf = 4
current = 10.00

[role.b_pcas]
kind = "pfet_01v8_lvt"
l = 0.70
wf = 5.00
nf = 5
current = 10.00

[role.b_psrc]
kind = "pfet_01v8_lvt"
l = 2.50
wf = 5.00
nf = 4
current = 10.00

[role.b_pdiode]
kind = "pfet_01v8_lvt"
l = 0.70
wf = 1.50
nf = 1
current = 10.00

[role.b_ncas]
kind = "nfet_01v8_lvt"
l = 0.50
wf = 2.00
nf = 3
current = 10.00

[role.b_nsink]
kind = "nfet_01v8_lvt"
l = 0.70
wf = 2.00
nf = 2
current = 10.00

# added with the reference diode of the bias network: a copy of its mirrors, so that they stay 1:1
[role.b_nref]
kind = "nfet_01v8_lvt"
l = 1.50
wf = 0.80
nf = 4
current = 10.00
