# First integrator

The first integrator of the modulator is a fully differential switched-capacitor integrator with bottom-plate sampling around the folded-cascode OTA of `doc/ota.md`. Its sampling capacitor is the 31-unit DAC of the 5-bit loop. In phase 1 every unit samples the input on its own plate (tp) while the shared plate of its side (bpp or bpn) sits at vcmi. In phase 2 the shared plate is switched onto the virtual ground, and each unit's own plate goes to refp or refn by its thermometer bit, so the charge of the input less the DAC level moves onto Ci. Ci lies from each virtual ground to the output of the same side, so outp follows inp. One differential cycle moves the output by

    d(outp - outn) = (Cu / Ci) [31 (inp - inn) - (2n - 31)(refp - refn)]

for a code of n ones. With Ci of 10 units a cycle at code 15 and zero input raises the differential output by 60 mV, and code 16 lowers it by 60 mV.

The structure is written once in `lubeloop/integrator.py`, and the schematic, the layout and the benches all take it from there. The sizes come from `design/integrator.toml`, which `lubeloop.integrator_sizer` writes (`make integrator-design`, checked by `make integrator-check`).

## Ports

| port | direction | meaning |
|---|---|---|
| inp, inn | in | modulator input, common mode 0.6 V |
| refp, refn | in | DAC references, 0.9 V and 0.3 V |
| d[30:0] | in | thermometer bits, 0 or 1.2 V, stable before phi2 rises |
| phi1, phi2 | in | non-overlapping clocks |
| phi1d, phi2d | in | delayed copies that open the input and reference switches after the plate switches |
| vcm | in | output common-mode reference, 0.6 V |
| vcmi | in | virtual-ground common mode, 0.9 V for the NMOS input pair |
| ibias | in | 10 uA into the OTA's bias network |
| outp, outn | out | outputs, loaded outside the block by 0.15 pF each |
| vdd, vss | supply | 1.2 V and ground, vss the only substrate tie |

The inner nets that benches read are labelled in the layout: vgp and vgn (virtual grounds), bpp and bpn (shared plates of the Cs units), cmc and cmb.

## Cells

| cell | contents |
|---|---|
| dac_unit | one MIM unit, the native input switch (gate phi1d), the refp PMOS switch, the refn NMOS switch, and the three gates that pass its bit to them with phi2d |
| nand2 | NAND2(bit, phi2d), which pulls the refp switch's gate (gp) low |
| refn_nand | NAND2(bitb, phi2d) onto gnb, the same circuit as nand2 with sizes of its own |
| refn_driver | the inverter from gnb to the refn switch's gate (gn) |
| inverter | the bit inverter, d[k] to db[k] |
| integrator | 31 units a side, the 31 bit inverters, Ci, the vcmi and vg switches of each side, the CMFB and the OTA |

Every unit takes its bit and the inverse of it. Unit k of the p side takes d[k] as bit and db[k] as bitb, and unit k of the n side takes them the other way round, so one bit inverter serves both units of a column. While phi2d is low both NAND2 outputs are high, gp is high and gn low, and both reference switches are off. When phi2d rises, a unit whose bit is high pulls gp low and passes refp, and a unit whose bit is low pulls gnb low, so that its driver raises gn one gate later and passes refn. Only one of bit and bitb is high, and both are stable before phi2d rises, so the two reference switches of a unit are never on together. No gate needs an inverted clock.

The reference switches are gated with phi2d rather than phi2, so that they open after the vg switch at the end of phase 2, as the input switches open after the vcmi switch at the end of phase 1.

The reference switches open one gate (refp) or two gates (refn) after phi2d falls, so they still conduct for a fraction of a nanosecond after phi1d has closed the input switches. At the start of every phase 1 each unit therefore passes charge between the input and a reference.

The CMFB is switched-capacitor. Cc (2 units) lies from each output to cmc. Csc (1 unit) a side is switched between vcm and cmb in phase 1 and across Cc in phase 2, so the loop settles where the charge on Csc stops changing, with the output common mode at vcm + (cmc - cmb). The control node cmc has no DC path, so every bench of the integrator first solves the integrator's own balance with a continuous stand-in for the CMFB and starts from there (`lubeloop/balance.py`, described in `doc/benches.md`).

## Sizing

`lubeloop.integrator_sizer` reads `design/requirements.toml`, `design/ota.toml` and the gm/ID tables, and simulates nothing. It writes the sizes into `design/integrator.toml` and its reasons, time constants and leak cases into `design/integrator_switches.txt`.

The unit capacitor is the requirements' 3.31 um square cap_mim_m3_1 (23.9 fF nominal, 28.2 fF at ss and 20.2 fF at ff). Cs is 31 units a side and Ci the nearest whole number of units to 31 / 2.9908, which is 10, so Cs/Ci = 3.10, 3.65 % from the requirement against the 5 % allowed. Cc is 2 units and Csc 1 unit a side.

The switches follow the plan's switch table for the NMOS input pair (vcmi = 0.9 V). The reference switches get 0.15 ns of RC on their unit and the vg switch 0.05 ns with the whole of Cs, together the budget's 0.2 ns, at the worst of the nine points. The reference switches are charged from vdd once a period by their gates and the vg switch from the phi2 port, so the split leans on the vg switch. Every open switch is then checked at ff 125 C against the switch that holds its node, and the holding switch is widened until the error on the held node is at most 0.14 % of the 0.6 V reference span (0.84 mV). That is the gain error the plan accepts for the native input switch (design review R9); the SNDR row sees what is left through the fit's charge-transfer sweep. The CMFB switches have a 10 mV limit of their own, because their charge goes into an output.

| role | device | L (um) | W (um) | sized by |
|---|---|---|---|---|
| input | nfet_03v3_nvt | 0.5 | 0.45 | phase-1 window (0.46 ns with the vcmi switch) |
| refp | pfet_01v8_lvt | 0.35 | 2 x 3.76 | RC, 0.150 ns at ss -40 C |
| refn | nfet_01v8_lvt | 0.35 | 2 x 2.54 | the input switch's leak with refn on its plate, 0.83 mV at ff 125 C |
| vcmi | nfet_03v3_nvt | 0.5 | 12 x 4.85 | phase-1 window |
| vg | nfet_03v3_nvt | 0.5 | 28 x 4.85 | RC, 0.050 ns with Cs at ss 125 C |
| CMFB, four a side | nfet_03v3_nvt | 0.5 | 0.51 | phase windows |
| nand2 | nfet_01v8 / pfet_01v8 | 0.15 | 1.45 / 3.74, bit input's PMOS 0.42 | 150 ps edges into the refp gate |
| refn_nand | nfet_01v8 / pfet_01v8 | 0.15 | 0.55 / 1.64, bit input's PMOS 0.42 | 150 ps edges into the driver's input |
| refn_driver | nfet_01v8 / pfet_01v8 | 0.15 | 0.48 / 2.89 | 150 ps edges into the refn gate |
| bit inverter | nfet_01v8 / pfet_01v8 | 0.15 | 0.42 / 0.56 | 500 ps edges |

The gates use the kit's standard-threshold devices at its least length. The lvt devices stay with the OTA and the reference switches, because a gate's off PMOS leaks through every phase in which its output is low, and pfet_01v8_lvt leaks near 0.5 uA/um at ff 125 C. Each device is sized for its own edge (10 to 90 %) at the point where that edge is slowest. For the NMOS that is ss 125 C. For the PMOS it is ss -40 C, because pfet_01v8 at 0.15 um is weakest cold. `design/integrator_switches.txt` lists each edge with its point. The gates are sized from the switches back, each before the gate that drives it, so the refn NAND2 is loaded with its driver's input and the bit inverter with the bit inputs of one side's NAND2 and the other side's refn NAND2.

The PMOS on a NAND2's bit input is kept at the least width, 0.42 um. The bit only changes while phi2d is low, when the other PMOS already holds the output high, so that device never makes an edge and only holds the output high through a phase 2 in which its bit is low. The bit inverter has a 500 ps limit in place of the 150 ps of the other gates, because the bits change 1.5 ns before phi2 rises, and that keeps its PMOS at 0.56 um. Both choices are for the leakage below.

The CMFB check reads the OTA's sizing: cmc sets 44 % of the sink current, against the 30 % that the plan asks for so that a start from a rail or a half-width tail still leaves a measurable output.

### Switch-driver current (review E5)

The capacitance that the block's own gates charge from vdd in one period is 1324 fF at ff 125 C, which is 101.7 uA at 64 MHz and 1.2 V. Of it the NAND2s with the refp gates take 650 fF, the refn drivers with the refn gates 351 fF, the refn NAND2s' outputs (gnb) 219 fF and the bit inverters 104 fF (bits taken to rise in half the periods, 2 fF of wire a net a unit). The other eight points lie between 83.0 and 99.6 uA (`design/integrator.toml`, `[supply.points]`). The first gating (a NOR2 for refn and a clock inverter for the inverted phi2d, in lvt devices) charged 1957 fF (150.3 uA), and the clock inverter's output alone took 688 fF of it.

The figure is still over the 30 to 60 uA of the plan's budget, and `tests/test_integrator_sizer.py` keeps the budget as a listed miss. The largest part is the refp gates. The reference switch widths and the gate sizes come into the same search as the settle error with issues 27 and 29. The ports deliver another 1185 fF (91.0 uA), most of it into phi2d (516 fF) and phi2 (280 fF), and the supply bench prints that part as input_ua.

### Gate leakage (review H3, J3)

At ff 125 C every gate leaks through its off devices, most of all through an off PMOS while the gate's output is low. The limit is 10 uA for the whole logic at ff 125 C, with phase 1 (phi2d low) and phase 2 (phi2d high, 0.4936 of the period) weighted by their time and the OTA and its 10 uA reference taken off. In phase 1 the refn drivers carry most of it, because their outputs are low while phi2d is low. In phase 2 one NAND2 of every unit pulls its output low, and the PMOS on its bit input is then one of the two that leak.

`python3 -m lubeloop.held` (`make integrator-held`) holds the schematic's clocks in each phase at the nine points, meters the OTA at its own vdd pin and writes `design/integrator_held.txt`. `tests/test_held.py` reruns ff 125 C in CI and fails over 10 uA. The sizer makes its own estimate from the tables, with every off device at |VDS| = 1.2 V and VGS = 0, and fails a sizing over the limit (`design/integrator.toml`, `[leakage]`).

| gates, ff 125 C | phase 1 (uA) | phase 2 (uA) | weighted (uA) |
|---|---|---|---|
| held run, this design | 7.75 | 10.98 | 9.34 |
| sizer's estimate, this design | 5.79 | 8.95 | 7.35 |
| held run, the first gating in lvt devices | 79.3 | 165.9 | 122.1 |

The estimate reads low. It takes the off current of the table's W = 5 um device, 30.7 nA/um, while single-device runs of pfet_01v8 at ff 125 C read 41.7 nA/um at W = 2.89 um and 19.8 nA/um at 0.42 um, and most of the leaking PMOS width is in the wide devices. The held run is therefore the one that binds, with 0.66 uA of margin.

The gating was chosen on the sizer's estimate, one change at a time, and the budget was kept:

| gating, ff 125 C estimate | phase 1 (uA) | phase 2 (uA) | weighted (uA) |
|---|---|---|---|
| NOR2 and clock inverter in standard-threshold devices, sized cold | 10.70 | 18.53 | 14.57 |
| NAND2 and inverter for refn, no clock inverter | 6.47 | 16.27 | 11.31 |
| the same with the 0.42 um PMOS on each NAND2's bit input (bit inverter at 200 ps) | 6.24 | 9.40 | 7.80 |
| the same with the bit inverter at 500 ps (this design) | 5.79 | 8.95 | 7.35 |

The NAND2 and inverter remove the NOR2's series PMOS and the clock inverter, whose PMOS leaked through phase 2 while phi2db was low. The held runs read 10.18 uA weighted with the 200 ps bit inverter, over the limit, and 9.34 uA with the 500 ps one.

## Layout

`lubeloop/layout/integrator_layout.py` draws the cell whole from our own primitives (`make layout` writes `build/gds/integrator.gds`, which holds its own copy of the ota cell). The DAC block lies on the left, the OTA on the right, and between them a channel of vertical met3 tracks, one a net, and a column with the bottom-plate switches and the CMFB.

The DAC block (`lubeloop/layout/dac.py`) has one row of MIM units a side, 43 columns at a pitch of 5.4 um: a dummy column at each end and the 41 units of the side, 31 Cs and 10 Ci, placed point-symmetric about the centre so that Cs and Ci share a centroid. A dummy row lies above and below the row, so every active unit sits inside a ring of dummies. A dummy has its top plate joined to its bottom plate and both on vss, which LVS drops, so no dummy has a terminal on a signal net. Each Cs unit has its slice in its own column, below the row: the input switch, the two reference switches and the unit's three gates (refn_nand, refn_driver and nand2), abutted in one row. The n side is the mirror image of the p side below it, with the same column order, and the 31 bit inverters lie in the band between the two, so that unit k of both sides and its inverter share a column and d[k] needs no wire along the block.

The shared plates of each side's Cs units, the MIM top plates, run on a met4 track under the row and the virtual ground on a met4 track above it, because the top plate carries less parasitic capacitance to the substrate than the bottom plate, and the bottom plates are driven nodes. The Ci units' bottom plates reach the output's met2 track outside the upper dummy row, so that the vss plates of the dummies lie between the output and the virtual ground. The bottom-plate switches of each side (vcmi and vg) are native rows of their own, each with a substrate tie at both ends, beside the channel. The CMFB units are in a column of their own, clear of the met4 wires that cross the column into the OTA.

The wires into the OTA run in met4, which the OTA uses only for two joins of its side A. vgp and vgn land on the OTA's inn and inp met1 tracks, outp on its outp track and outn on the end of its met4 join, each through a via stack; cmb, vdd and vss land on the OTA's met3 channel tracks. Every port is labelled on metal in the top cell, and so are vgp, vgn, bpp, bpn, cmc and cmb.

![integrator layout](integrator_layout.png)

The picture (`make layout-picture`) draws the layers up to met3, so the MIM units show as their met3 plates and the met4 tracks and wires into the OTA are not drawn.

The figures below come from a whole `signoff run signoff/integrator.toml -j 6` of this layout in a copy of the tree on the work machine, with the committed `design/integrator.toml`; the first design's are in parentheses.

| figure | value |
|---|---|
| cell (bounding box) | 508.75 x 112.95 um, 57463 um2 (64081 um2; stretch row 10000 um2: missed) |
| DAC block | pitch 5.4 um, 264 MIM units (88 active, 176 dummies) |
| LVS | 1019 devices and 470 nets, matched uniquely after netgen merges parallel fingers and units (897 and 409) |
| RC extraction | 29643 resistors and 12638 capacitors (25738 and 11431), both cells in 22 s |
| wiring on vgp, vgn | 106.9 and 112.7 fF (107.9 and 114.0) |
| wiring on bpp, bpn | 124.0 and 126.1 fF (124.1 and 126.0) |

The wiring is every extracted capacitor that touches the net (`integrator_wiring`); the MIM units themselves are devices and are not in it. On the first design's extraction, each virtual ground had about 38 fF to vss, 30 fF to the shared plate of its side (in phase 2 the two are one node), 14 fF to the output of the same side and 6 fF to phi2. The 14 fF across Ci is almost all inside the Ci units (about 1.4 fF between the plates of each unit, outside its capm), and the Cs units carry the same share between their plates, so the ratio keeps. Moving the output track out of the row and the supply tracks between the outputs and the virtual grounds in the channel took 3.1 fF of it away (17.0 fF before). Most of the resistors lie on vdd and vss, in the tap rows of the gates and the slices and in the OTA's own rings.

## Settling and supply current

The settle and supply benches (`benches/settle.sp` and `benches/supply.sp`, described in `doc/benches.md`) run on the RC extraction at the nine points of the sign-off. The settle bench steps outp - outn across the whole range, -0.3 V to +0.3 V and back, in one phase 2 and reads the error where phi2 falls against the end of a 60 ns hold. The supply bench runs six periods of the design case's loop and averages the current from vdd over the last four. Both start from the integrator's own balance. The figures of this design come from a whole `signoff run signoff/integrator.toml -j 6` of this tree in a copy on the work machine; the clean-clone CI run of this issue read the same settling figures within 0.01 points and the same idd within 0.1 uA. The idd column of the first design is from the clean-clone CI run of the previous issue.

| point | settle up (%) | settle down (%) | envelope (%) | common mode at the read, up / down (mV) | idd (uA) | inputs (uA) | idd, first design (uA) |
|---|---|---|---|---|---|---|---|
| tt -40 C | 1.86 | 1.80 | 2.59 | -27.4 / -39.1 | 572.4 | 117.1 | 614.1 |
| tt 27 C | 2.43 | 2.40 | 3.29 | -26.9 / -37.7 | 593.0 | 122.2 | 640.3 |
| tt 125 C | 4.46 | 4.51 | 5.83 | -25.6 / -34.6 | 617.3 | 128.1 | 696.5 |
| ss -40 C | 3.19 | 2.98 | 4.32 | -23.5 / -33.8 | 561.3 | 111.5 | 599.4 |
| ss 27 C | 3.75 | 3.61 | 4.96 | -23.1 / -32.7 | 583.4 | 116.7 | 626.0 |
| ss 125 C | 6.09 | 6.06 | 7.72 | -22.4 / -30.4 | 607.3 | 124.0 | 661.2 |
| ff -40 C | 1.15 | 1.14 | 1.65 | -33.6 / -46.8 | 583.4 | 121.3 | 629.8 |
| ff 27 C | 1.63 | 1.65 | 2.30 | -32.9 / -45.1 | 602.7 | 125.5 | 660.5 |
| ff 125 C | 3.36 | 3.43 | 4.49 | -30.9 / -40.9 | 633.5 | 131.1 | 796.1 |

The settling row (at most 0.5 %) still misses at every point, by 2.3 to 12.2 times; the first design read 1.20 to 6.31 %. On the schematic, with the same benches, this design reads 0.044 % (ff -40 C) to 1.37 % (ss 125 C) (`signoff sim --schematic` at the nine points). The supply row (at most 600 uA) now holds at five points and misses at ff 125 C, tt 125 C, ss 125 C and ff 27 C, by up to 33.5 uA. The leakage is gone from it, and what is left over is the switching charge of the gates and their wiring (below).

### Balanced starts

Each run first solves the integrator's own balance (`lubeloop/balance.py`, `doc/benches.md`): an operating point with cmc = cmb + out_cm - vcm as a stand-in and the virtual grounds at vcmi. On this extraction the outputs balance 24 to 39 mV under vcm (0.5610 V at ff 125 C to 0.5757 V at ss -40 C), with cmc 0.538 to 0.661 V. The first benches started every point from 0.591 V on cmc and the outputs at vcm, which at ff 125 C put the start 39 mV too high on the outputs and 53 mV on cmc.

The settle bench holds phase 2, so its read must lie within 20 mV of that balance (row `settling_cm_offset`). It does not at any point: the output common mode at the read is 22 to 47 mV under the balance on the extraction, and 21 to 35 mV under it on the schematic. The cause is the channel charge of the vg switches. At the rise of phi2 the 136 um switches lift the common mode of the virtual grounds from 0.90 to 1.18 V, and it stays at 1.025 V through the phase (schematic of the first design at ff 125 C, up direction). With the vg switches replaced by ideal switches of the same on resistance in a copy of that run, the virtual grounds stay at 0.87 V and the read lies 7.1 mV above the balance. A held bench sees that charge once and has no phase 1 after it in which the switched-capacitor CMFB could act on it. The supply bench, which is clocked, reads its output common mode where phi2 falls 18 to 22 mV under the balance in the last period, and that read moves 6 to 15 mV over the counted periods.

So the held check finds the OTA at another operating point than its balance in every settle run, and the row stays open under the settling rows of `signoff/pending`. The vg switch width is the subject of the next issue. `tests/test_balanced_start.py` runs the settle deck on the schematic at ff 125 C twice: from tt 27 C's balance the read lies far outside the 20 mV and the check fails it, and from its own balance the run is a listed miss with the figures above.

### Supply current

The supply current splits into the OTA with its 10 uA reference, the leakage of the gates and the switching charge. `lubeloop/held.py` holds the schematic's clocks in each phase at every point, with the OTA metered at its vdd pin, and gives the OTA's current and the leakage (`design/integrator_held.txt`). The switching part is the rest of the supply bench's figure. For the extraction, which is flat and has no OTA pin to meter, the same held runs were made on the extracted netlist of each sign-off's supply run, outside the sign-off; their current less the schematic's leakage is the OTA and reference, and the leakage column is the schematic's. Phases are weighted by the time phi2d is high (0.4936 of the period).

| point | schematic, first design: total / OTA and reference / switching / leakage (uA) | schematic, this design | extraction, first design | extraction, this design |
|---|---|---|---|---|
| tt -40 C | 581.1 / 466.0 / 115.1 / 0.0 | 549.8 / 466.0 / 83.8 / 0.0 | 614.1 / 445.5 / 168.6 / 0.0 | 572.4 / 445.6 / 126.8 / 0.0 |
| tt 27 C | 605.6 / 477.6 / 127.5 / 0.5 | 569.0 / 477.6 / 91.4 / 0.0 | 640.3 / 459.4 / 180.3 / 0.5 | 593.0 / 459.5 / 133.5 / 0.0 |
| tt 125 C | 660.9 / 488.7 / 142.5 / 29.7 | 592.4 / 488.7 / 101.8 / 1.9 | 696.5 / 471.7 / 195.2 / 29.7 | 617.3 / 472.6 / 142.8 / 1.9 |
| ss -40 C | 568.0 / 461.0 / 107.0 / 0.0 | 541.5 / 461.0 / 80.5 / 0.0 | 599.4 / 437.8 / 161.6 / 0.0 | 561.3 / 437.9 / 123.4 / 0.0 |
| ss 27 C | 593.0 / 473.6 / 119.3 / 0.0 | 561.5 / 473.6 / 87.8 / 0.0 | 626.0 / 453.2 / 172.8 / 0.0 | 583.4 / 453.2 / 130.2 / 0.0 |
| ss 125 C | 626.7 / 485.1 / 136.1 / 5.4 | 584.0 / 485.1 / 98.5 / 0.4 | 661.2 / 467.0 / 188.8 / 5.4 | 607.3 / 467.2 / 139.7 / 0.4 |
| ff -40 C | 594.7 / 471.2 / 123.4 / 0.1 | 558.2 / 471.2 / 87.0 / 0.0 | 629.8 / 453.2 / 176.5 / 0.1 | 583.4 / 453.3 / 130.1 / 0.0 |
| ff 27 C | 623.6 / 481.9 / 135.4 / 6.3 | 576.5 / 481.9 / 94.5 / 0.1 | 660.5 / 465.7 / 188.5 / 6.3 | 602.7 / 465.9 / 136.7 / 0.1 |
| ff 125 C | 761.9 / 493.2 / 146.6 / 122.1 | 607.1 / 493.2 / 104.6 / 9.3 | 796.1 / 473.9 / 200.1 / 122.1 | 633.5 / 478.7 / 145.4 / 9.3 |

The runs: the schematic totals are `signoff sim signoff/integrator.toml supply --schematic` at the nine points, the first design's with its own bench (started from 0.591 V) and this design's with the balanced start; the extraction totals are the sign-off runs named above. The held runs of the first design's schematic are `python3 -m lubeloop.held` on its netlist, and those of this design are the committed `design/integrator_held.txt`.

The leakage at ff 125 C went from 122.1 to 9.3 uA, and the switching part fell by 27 to 42 uA on the schematic, because the clock inverter and the NOR2s are gone and the gates' PMOS are now short. On the extraction the switching part is still 123 to 145 uA, about 40 uA more than on the schematic, which is the wiring of the switched gate nets (the review's J2 asks for at most 200 fF of it, 15 uA). The extracted OTA draws about 20 uA less than the schematic's at every point, which was not taken apart.

`lubeloop.supply_count` adds the OTA, the reference, the sizer's switching charge and the held leakage into a prediction at every point (`design/integrator_supply.txt`), 544.0 uA at ss -40 C to 604.3 uA at ff 125 C. `tests/after_signoff/check_supply_count.py`, which `.ci/run` runs after the sign-off, compares it with the schematic supply bench at ff 125 C and tt 27 C within 5 %; the runs above read 607.1 and 569.0 uA against 604.3 and 567.7 uA. On the first design's schematic the same count gave 765.6 uA at ff 125 C against the bench's 761.9 uA.

`lubeloop/supply_hand.py` works the switching part out from the layout at ss 125 C: it finds the switched gate nets by their devices in the extracted netlist, adds their wiring from the extraction to the device capacitance of the sizer's models and counts the rising edges of the committed code sequence. `tests/after_signoff/check_supply_hand.py`, which `.ci/run` runs after the sign-off, compares the sum with the bench within 10 %. input_ua, the charge that the clock and bit inputs take on their rising edges, adds 112 to 131 uA that the modulator's clock generator and quantizer pay outside the block (125 to 155 uA in the first design).

### Why the integrator settles slowly

This study was made on the first design, with the lvt gates and the NOR2 gating, and its figures are of that design. The OTA alone in the step bench's network leaves 0.30 % at ss 125 C on its extraction, and the integrator leaves 6.3 %. The difference is capacitance that the OTA's benches do not carry. A study of the settle deck at ss 125 C (up direction, outside the sign-off, one element changed at a time in copies of the generated decks) found:

- With every switch and the common-mode loop ideal, the schematic leaves 0.058 % with a time constant of 0.84 ns. Putting back the real vg switches alone gives 0.26 %, the vcmi switches 0.14 %, the DAC units and their gates 0.16 % and the switched-capacitor CMFB 0.30 %. Together they take the time constant to 1.47 ns and the error to 1.34 %. Cs at the ss capacitor corner is 873 fF where the OTA's benches take 750 fF, and each side's vg switches add about 200 fF when on.
- On the extraction, zeroing every extracted capacitor on vgp, vgn, bpp, bpn, outp, outn and cmc brings 6.3 % down to 2.5 %. The other way round, adding those wiring totals to the schematic as capacitors to ground gives 5.36 %, and delaying phi2d by the 0.4 ns that the extracted gate chain adds gives 6.47 % with a 2.1 ns time constant, close to the extraction's 6.29 % and 2.0 ns. The wiring is about 230 fF a side on the virtual ground and shared plate together and about 130 fF a side on the outputs.
- The common-mode jump of the virtual grounds at phi2's rising edge (0.88 to 1.12 V on the schematic) lifts the tail node from 0.30 to 0.49 V, but the input pair stays saturated, and an ideal vg switch that keeps the jump reads 1.09 %. The kick is not what slows the step.
- The resistance of the reference lines, the phi2d and phi2db wires and the strength of the clock inverter of that design each move the extracted figure by 0.2 points or less.

The changes tried on the schematic copy, each with its cost: vg switches of 10 fingers in place of 28 and vcmi switches of 6 in place of 12 (0.96 %, 5.13 % on the extraction, but the sizer's vg RC target of 0.05 ns must go to about 0.14 ns), all OTA currents 20 % up (0.77 %, about 97 uA more, which the supply row does not have), Cc of one unit in place of two (1.14 %), faster DAC gates (1.24 %) and the cmfb devices at 8 fingers in place of 10 (1.28 %, which also brings the output common mode back up, because the cmfb devices now carry 50 uA where the design asks 40 uA). The four cheap ones together read 0.75 % without wiring, 1.23 % with a quarter of the extracted wiring and 3.77 % with all of it. Closing the row needs about 1.6 times more gm for the load, so it is a decision of the plan: budget the wiring and switch capacitance in the sizer's step bench, find current that the supply row does not have, or revisit Cs and the load. None of these changes is in this design, and the down direction, the other corners and the other rows were not run with them.

### Tail fault

`tests/faults/tail_half_width.patch` halves the fingers of the OTA's tail device (26 of 1.85 um in place of 52), and the fault's build remakes the schematic and both layouts. The faulted copy finds its own balance, with the outputs at 0.654 to 0.686 V and cmc at 0.662 to 0.740 V, and from there it steps nearly the whole range (0.544 V up and 0.548 V down at ss 125 C) and settles within the hold. In the `-j 6` sign-off run above it read 10.27 % (ff -40 C) to 24.22 % (ss 125 C) on the settling row, with the output common mode at the read 8 to 23 mV from its balance. With the first benches, which started it from the good circuit's balance, it read 9.94 to 23.80 % from outputs near 0.82 V that stepped only about +-0.19 V and printed a figure only as a sure miss. signoff counts no catch while the settling row fails without the fault too, so the fault stays on `signoff/pending`.

## First transient

`benches/integrator_first.sp` (described in `doc/benches.md`) runs the extracted integrator at tt 27 C for seven periods with the codes 16, 14, 17, 15, 15, 16, 15 and both inputs at 0.6 V, and reads the differential output at each falling edge of phi2. It now starts from the integrator's own balance.

On this design's extraction (the `-j 6` sign-off run above) the steps read -59.88, +172.62, -172.71, +56.93, +57.55, -58.00 and +56.92 mV against -60, +180, -180, +60, +60, -60 and +60 by hand. Steps 4 and 7 fall 5.1 % short and the others lie within 5 %. In the clean-clone CI run's extraction of the same layout the same steps read 57.27 and 57.29 mV, 4.5 % short, so the check of `tests/after_signoff/check_first_transient.py` sits at its edge and stays a listed miss that may pass. The output common mode ends at 0.553 V, 47 mV under vcm and 17 mV under this point's balance (0.5698 V).

The table below is of the first design. Its sign-off column is from the clean-clone CI run of the issue that added the bench (50 ps ceiling on the timestep, 196 s), whose extraction is the same, line for line, as that of the pinned sign-off run of that issue.

| cycle | code | by hand (mV) | sign-off, 50 ps (mV) | same extraction, 10 ps (mV) | other extraction, 50 ps (mV) | other extraction, 10 ps (mV) | schematic (mV) |
|---|---|---|---|---|---|---|---|
| 1 | 16 | -60 | -59.24 | -59.40 | -58.65 | -58.76 | -58.82 |
| 2 | 14 | +180 | +170.41 | +170.76 | +172.44 | +172.78 | +176.90 |
| 3 | 17 | -180 | -173.81 | -173.41 | -171.68 | -171.27 | -177.38 |
| 4 | 15 | +60 | +54.93 | +55.36 | +57.09 | +57.51 | +59.15 |
| 5 | 15 | +60 | +55.75 | +56.17 | +57.90 | +58.31 | +58.94 |
| 6 | 16 | -60 | -59.68 | -59.28 | -57.55 | -57.15 | -59.34 |
| 7 | 15 | +60 | +55.13 | +55.54 | +57.23 | +57.63 | +58.79 |

The 10 ps columns are the same decks run directly in ngspice, outside signoff (about 600 s of one core each). The timestep moves no step by more than 0.45 mV. The other extraction is that of an earlier sign-off run of the same layout in another copy of the tree: its netlist numbers and splits the RC pieces of several nets differently, and it reads every step about 2 mV nearer the hand value. Why two extractions of one layout give steps 2 mV apart was not found. The schematic column is a `signoff sim --schematic` run at a 20 ps ceiling.

In that extraction four of the seven steps missed the 5 % of `tests/after_signoff/check_first_transient.py` (170.4 against 180 mV and 54.9, 55.8 and 55.1 against 60 mV), which keeps it as a listed miss. The steps fit a charge transfer about 4 % low, against about 1.7 % low on the schematic. The settle bench above finds every step still moving when phi2 falls, by 2.5 % of a full-scale step at tt 27 C, and that accounts for a shortfall of this size.

In the first design the output common mode ended at 0.557 V, 43 mV under vcm (0.561 V on the schematic), which misses the check's 10 mV. The CMFB settles where vcm + cmc - cmb equals the output common mode, and the OTA balances with cmc about 40 mV under cmb, because at cmc = cmb its sink halves carry 99.5 uA where the folded branch leaves 81 uA. This is a ratio of the OTA's sizing, not of the CMFB.

The runs also show large common-mode steps. When phi2 rises the common mode of the virtual grounds jumps from 0.91 to 1.15 V, and when it falls it drops to about 0.75 V, from the channel charge of the 136 um vg switches and the 58 um vcmi switches. The output common mode swings between 0.47 and 0.76 V through a period. The differential reads are not disturbed by it, but the input pair loses its headroom for the first nanosecond of phase 2.
