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
| dac_unit | one MIM unit, the native input switch (gate phi1d), the refp PMOS switch, the refn NMOS switch, and the NAND2 and NOR2 that gate its bit with phi2d |
| inverter | the bit inverter, d[k] to db[k], for the n side's units |
| nand2, nor2 | the unit's gates: NAND2(bit, phi2d) drives refp, NOR2(bit, phi2db) drives refn, so the two reference switches of a unit are never on together |
| clock_inverter | phi2d to phi2db for the 62 NOR2 gates |
| integrator | 31 units a side, the bit inverters, Ci, the vcmi and vg switches of each side, the CMFB and the OTA |

The reference switches are gated with phi2d rather than phi2, so that they open after the vg switch at the end of phase 2, as the input switches open after the vcmi switch at the end of phase 1.

The CMFB is switched-capacitor. Cc (2 units) lies from each output to cmc. Csc (1 unit) a side is switched between vcm and cmb in phase 1 and across Cc in phase 2, so the loop settles where the charge on Csc stops changing, with the output common mode at vcm + (cmc - cmb). The control node cmc has no DC path, so every bench of the integrator is a transient that starts from initial conditions on cmc, the outputs and the virtual grounds.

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
| nand2 | lvt | 0.15 / 0.35 | 1.02 / 2.03 | 150 ps edge into the refp gate |
| nor2 | lvt | 0.15 / 0.35 | 0.42 / 3.36 | 150 ps edge into the refn gate |
| bit inverter | lvt | 0.15 / 0.35 | 0.42 / 1.68 | 200 ps edge |
| clock inverter | lvt | 0.15 / 0.35 | 4 x 4.75 / 16 x 4.74 | 150 ps edge into the 62 NOR2 inputs |

The gate PMOS are at 0.35 um, because the kit's pfet_01v8_lvt has no model under that length.

The CMFB check reads the OTA's sizing: cmc sets 44 % of the sink current, against the 30 % that the plan asks for so that a start from a rail or a half-width tail still leaves a measurable output.

### Switch-driver current (review E5)

The capacitance that the block's own gates charge from vdd in one period is 1957 fF at ff 125 C, which is 150 uA at 64 MHz and 1.2 V. Of it the NAND2s with the refp gates take 634 fF, the NOR2s with the refn gates 372 fF, the clock inverter's output 688 fF and the bit inverters 262 fF (bits taken to rise in half the periods, 2 fF of wire a net a unit). This is well over the 30 to 60 uA of the plan's budget, and with the OTA's 490 uA the supply row of 600 uA is at risk. The ports deliver another 1523 fF (117 uA), most of it into phi2d (654 fF) and d[30:0] (308 fF); the supply bench prints that part as input_ua. `tests/test_integrator_sizer.py` keeps the budget as a listed miss. The levers are the RC split, the gate edges and the gating logic (a NAND2 and an inverter in place of the NOR2 would drop the clock inverter, whose 688 fF is the largest single part), and the supply bench of the next issue is where they are judged.

## Layout

`lubeloop/layout/integrator_layout.py` draws the cell whole from our own primitives (`make layout` writes `build/gds/integrator.gds`, which holds its own copy of the ota cell). The DAC block lies on the left, the OTA on the right, and between them a channel of vertical met3 tracks, one a net, and a column with the bottom-plate switches, the CMFB and the clock inverter.

The DAC block (`lubeloop/layout/dac.py`) has one row of MIM units a side, 43 columns at a pitch of 5.4 um: a dummy column at each end and the 41 units of the side, 31 Cs and 10 Ci, placed point-symmetric about the centre so that Cs and Ci share a centroid. A dummy row lies above and below the row, so every active unit sits inside a ring of dummies. A dummy has its top plate joined to its bottom plate and both on vss, which LVS drops, so no dummy has a terminal on a signal net. Each Cs unit has its slice in its own column, below the row: the input switch, the two reference switches and the unit's NAND2 and NOR2. The n side is the mirror image of the p side below it, with the same column order, and the 31 bit inverters lie in the band between the two, so that unit k of both sides and its inverter share a column and d[k] needs no wire along the block.

The shared plates of each side's Cs units, the MIM top plates, run on a met4 track under the row and the virtual ground on a met4 track above it, because the top plate carries less parasitic capacitance to the substrate than the bottom plate, and the bottom plates are driven nodes. The Ci units' bottom plates reach the output's met2 track outside the upper dummy row, so that the vss plates of the dummies lie between the output and the virtual ground. The bottom-plate switches of each side (vcmi and vg) are native rows of their own, each with a substrate tie at both ends, beside the channel. The CMFB units are in a column of their own, clear of the met4 wires that cross the column into the OTA.

The wires into the OTA run in met4, which the OTA uses only for two joins of its side A. vgp and vgn land on the OTA's inn and inp met1 tracks, outp on its outp track and outn on the end of its met4 join, each through a via stack; cmb, vdd and vss land on the OTA's met3 channel tracks. Every port is labelled on metal in the top cell, and so are vgp, vgn, bpp, bpn, cmc and cmb.

![integrator layout](integrator_layout.png)

The picture (`make layout-picture`) draws the layers up to met3, so the MIM units show as their met3 plates and the met4 tracks and wires into the OTA are not drawn.

The figures below come from a whole `signoff run signoff/integrator.toml -j 4` of this layout on the work machine, with the committed `design/integrator.toml`.

| figure | value |
|---|---|
| cell (bounding box) | 509.6 x 125.8 um, 64081 um2 (stretch row 10000 um2: missed) |
| DAC block | 232.6 um wide, pitch 5.4 um, 264 MIM units (88 active, 176 dummies) |
| LVS | 897 devices and 409 nets, matched uniquely after netgen merges parallel fingers and units |
| RC extraction | 25738 resistors and 11431 capacitors, both cells in 31 s (four jobs) |
| wiring on vgp, vgn | 107.9 and 114.0 fF |
| wiring on bpp, bpn | 124.1 and 126.0 fF |

The wiring is every extracted capacitor that touches the net (`integrator_wiring`); the MIM units themselves are devices and are not in it. On each virtual ground about 38 fF goes to vss, 30 fF to the shared plate of its side (in phase 2 the two are one node), 14 fF to the output of the same side and 6 fF to phi2. The 14 fF across Ci is almost all inside the Ci units (about 1.4 fF between the plates of each unit, outside its capm), and the Cs units carry the same share between their plates, so the ratio keeps. Moving the output track out of the row and the supply tracks between the outputs and the virtual grounds in the channel took 3.1 fF of it away (17.0 fF before). Most of the resistors lie on vdd and vss, in the tap rows of the gates and the slices and in the OTA's own rings.

## Settling and supply current

The settle and supply benches (`benches/settle.sp` and `benches/supply.sp`, described in `doc/benches.md`) run on the RC extraction at the nine points of the sign-off. The settle bench steps outp - outn across the whole range, -0.3 V to +0.3 V and back, in one phase 2 and reads the error where phi2 falls against the end of a 60 ns hold. The supply bench runs six periods of the design case's loop and averages the current from vdd over the last four. The figures below come from `signoff run signoff/integrator.toml -j 2` of this tree in a copy, pinned to two cores.

| point | settle up (%) | settle down (%) | envelope (%) | idd (uA) | inputs (uA) |
|---|---|---|---|---|---|
| tt -40 C | 1.86 | 1.80 | 2.59 | 614.1 | 132.7 |
| tt 27 C | 2.48 | 2.44 | 3.37 | 640.3 | 139.4 |
| tt 125 C | 4.89 | 4.92 | 6.32 | 696.5 | 148.6 |
| ss -40 C | 2.98 | 2.93 | 4.02 | 599.4 | 124.8 |
| ss 27 C | 3.73 | 3.66 | 4.95 | 626.0 | 131.7 |
| ss 125 C | 6.29 | 6.31 | 8.03 | 661.2 | 141.3 |
| ff -40 C | 1.20 | 1.14 | 1.72 | 629.8 | 139.7 |
| ff 27 C | 1.78 | 1.78 | 2.47 | 660.5 | 146.4 |
| ff 125 C | 3.80 | 3.85 | 5.04 | 796.1 | 155.0 |

The settling row (at most 0.5 %) misses at every point, by 2.4 to 12.6 times. The schematic reads 1.31 % at ss 125 C. The supply row (at most 600 uA) holds only at ss -40 C.

### Why the integrator settles slowly

The OTA alone in the step bench's network leaves 0.30 % at ss 125 C on its extraction, and the integrator leaves 6.3 %. The difference is capacitance that the OTA's benches do not carry. A study of the settle deck at ss 125 C (up direction, outside the sign-off, one element changed at a time in copies of the generated decks) found:

- With every switch and the common-mode loop ideal, the schematic leaves 0.058 % with a time constant of 0.84 ns. Putting back the real vg switches alone gives 0.26 %, the vcmi switches 0.14 %, the DAC units and their gates 0.16 % and the switched-capacitor CMFB 0.30 %. Together they take the time constant to 1.47 ns and the error to 1.34 %. Cs at the ss capacitor corner is 873 fF where the OTA's benches take 750 fF, and each side's vg switches add about 200 fF when on.
- On the extraction, zeroing every extracted capacitor on vgp, vgn, bpp, bpn, outp, outn and cmc brings 6.3 % down to 2.5 %. The other way round, adding those wiring totals to the schematic as capacitors to ground gives 5.36 %, and delaying phi2d by the 0.4 ns that the extracted gate chain adds gives 6.47 % with a 2.1 ns time constant, close to the extraction's 6.29 % and 2.0 ns. The wiring is about 230 fF a side on the virtual ground and shared plate together and about 130 fF a side on the outputs.
- The common-mode jump of the virtual grounds at phi2's rising edge (0.88 to 1.12 V on the schematic) lifts the tail node from 0.30 to 0.49 V, but the input pair stays saturated, and an ideal vg switch that keeps the jump reads 1.09 %. The kick is not what slows the step.
- The resistance of the reference lines, the phi2d and phi2db wires and the strength of the clock inverter each move the extracted figure by 0.2 points or less.

The changes tried on the schematic copy, each with its cost: vg switches of 10 fingers in place of 28 and vcmi switches of 6 in place of 12 (0.96 %, 5.13 % on the extraction, but the sizer's vg RC target of 0.05 ns must go to about 0.14 ns), all OTA currents 20 % up (0.77 %, about 97 uA more, which the supply row does not have), Cc of one unit in place of two (1.14 %), faster DAC gates (1.24 %) and the cmfb devices at 8 fingers in place of 10 (1.28 %, which also brings the output common mode back up, because the cmfb devices now carry 50 uA where the design asks 40 uA). The four cheap ones together read 0.75 % without wiring, 1.23 % with a quarter of the extracted wiring and 3.77 % with all of it. Closing the row needs about 1.6 times more gm for the load, so it is a decision of the plan: budget the wiring and switch capacitance in the sizer's step bench, find current that the supply row does not have, or revisit Cs and the load. None of these changes is in this design, and the down direction, the other corners and the other rows were not run with them.

### Supply current

The OTA with its 10 uA reference takes 458 to 495 uA (`design/ota_accept.txt`), and the rest is the charge that the block's gates draw from vdd. `lubeloop/supply_hand.py` works that part out from the layout at ss 125 C: it finds the nets of the 62 NAND2 and 62 NOR2 outputs, phi2db and the 31 bit-inverter outputs by their devices in the extracted netlist, adds the wiring of each from the extraction to the device capacitance of the sizer's models, and counts the rising edges of the committed code sequence over the four periods. The gates charge 2174 fF a period (701 fF of it wiring), 167 uA at 64 MHz and 1.2 V, and with the OTA's 483.2 uA the hand figure is 650.2 uA against the bench's 661.2 uA (`tests/after_signoff/check_supply_hand.py`, which `.ci/run` runs after the sign-off, allows 10 %). The hand sum leaves out the gates' crossover current and the NOR2 middle nodes.

The hand figure was made at ss 125 C only. At ff 125 C the bench reads 796.1 uA, about 130 uA over the OTA's 494.7 uA and a switching part of the same size, and that gap has not been taken apart. The leakage of the lvt gates at the fast hot corner is the first candidate and has not been measured. input_ua, the charge that the clock and bit inputs take on their rising edges, adds 125 to 155 uA that the modulator's clock generator and quantizer pay outside the block.

### Tail fault

`tests/faults/tail_half_width.patch` halves the fingers of the OTA's tail device (26 of 1.85 um in place of 52), and the fault's build remakes the schematic and both layouts. In the same sign-off run the faulted integrator read 9.94 % (ff -40 C) to 23.80 % (ss 125 C) on the settling row, with the output common mode near 0.82 V and a step that reaches only about +-0.19 V. Its hold still moves back towards the read, so the settle bench prints its figure only because the error minus the most the tail can still return, summed as a geometric series of the last two 10 ns windows, stays far over the limit. signoff counts no catch while the settling row fails without the fault too, so the fault stays on `signoff/pending`.

## First transient

`benches/integrator_first.sp` (described in `doc/benches.md`) runs the extracted integrator at tt 27 C for seven periods with the codes 16, 14, 17, 15, 15, 16, 15 and both inputs at 0.6 V, and reads the differential output at each falling edge of phi2. The sign-off column is from the clean-clone CI run of this issue (50 ps ceiling on the timestep, 196 s), whose extraction is the same, line for line, as that of the pinned sign-off run above.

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

In the sign-off's extraction four of the seven steps miss the 5 % of `tests/after_signoff/check_first_transient.py` (170.4 against 180 mV and 54.9, 55.8 and 55.1 against 60 mV), which keeps it as a listed miss. The steps fit a charge transfer about 4 % low, against about 1.7 % low on the schematic. The settle bench above finds every step still moving when phi2 falls, by 2.5 % of a full-scale step at tt 27 C, and that accounts for a shortfall of this size.

The output common mode ends at 0.557 V, 43 mV under vcm (0.561 V on the schematic), which misses the check's 10 mV. The CMFB settles where vcm + cmc - cmb equals the output common mode, and the OTA balances with cmc about 40 mV under cmb, because at cmc = cmb its sink halves carry 99.5 uA where the folded branch leaves 81 uA. This is a ratio of the OTA's sizing, not of the CMFB.

The run also shows large common-mode steps. When phi2 rises the common mode of the virtual grounds jumps from 0.91 to 1.15 V, and when it falls it drops to about 0.75 V, from the channel charge of the 136 um vg switches and the 58 um vcmi switches. The output common mode swings between 0.47 and 0.76 V through a period. The differential reads are not disturbed by it, but the input pair loses its headroom for the first nanosecond of phase 2.
