# OTA design note

The OTA is a fully differential folded cascode with an NMOS input pair (nfet_01v8_lvt). The pair folds into PMOS sources at vdd with PMOS cascodes (pfet_01v8_lvt), and each output returns to vss through an NMOS cascode and a sink that is split in two. One half of each sink sits on the bias voltage cmb and the other half on cmc, so the common-mode feedback controls half of the return current. The devices and their connections are in `lubeloop/ota.py`. The sizes are in `design/ota.toml`, written by the joint sizer `python3 -m lubeloop.ota_sizer` (`make design`). The build reads the committed sizing file and never reruns the sizer.

| port | meaning |
|---|---|
| inp, inn | inputs, the integrator's virtual grounds, common mode vcmi = 0.9 V |
| outp, outn | outputs, common mode out_cm of the sizing (0.575 V); the OTA is non-inverting from inp to outp |
| cmc | common-mode control, gate of the cmfb half of each sink |
| cmb | bias that cmc sits at in balance, for the switched-capacitor CMFB of the integrator |
| ibias | 10 uA reference current into the block |
| vdd, vss | 1.2 V and ground; vss is the only substrate tie |

The output common mode is a variable of the search (0.5 to 0.65 V). The benches of the sizer take it from the sizing's `[budget]`, and `benches/loopgain.sp`, which the sign-off runs on the extraction, sets `vcm` to the same value (a test compares the two). The plan's port table gives vcm = 0.6 V; the integrator's vcm port is to follow the sizing's value, 0.575 V, chosen by the search below.

## Bias

All bias voltages follow from the 10 uA that enters ibias. It flows into a long NMOS diode of low current density (b_nref, L = 2 um in the committed sizing), whose copies (b_nmir, the same size) pull the bias-branch current out of three PMOS branches:

- a Sooch branch (b_psrc under b_pcas) whose top is vbp, the gate of the folding sources;
- a PMOS diode (b_pdiode) that makes vbpc, the gate of the PMOS cascodes;
- a PMOS branch that copies vbp into a Sooch branch of the NMOS side (b_ncas over b_nsink), whose top is cmb, the gate of the tail and of the fixed sink halves.

A fourth PMOS copy of vbp (mb_csrc) feeds the NMOS diode b_ndiode, which makes vbnc, the gate of the NMOS cascodes. The diodes b_pdiode and b_ndiode have the length of the cascodes whose gates they set, and a width that puts the current source under each cascode at its VDSAT plus a headroom at tt 27 C; the headroom is a search variable. No branch is in a loop with another, so the network needs no start-up circuit.

This network replaces the first OTA's, where ibias entered the NMOS cascode's diode and the mirrors of that dense diode fed the PMOS branches. Two of its devices left saturation in the schematic's operating point (mb_pdmir by 28 mV at ss -40 C, under the PMOS diode, because its mirror had the dense diode's VDSAT; and mb_pcas by 59 mV at ff 125 C). The reference diode of low density gives the mirrors about 0.1 V of VDSAT, which fixes the first. The second is a limit of the Sooch branch with lvt PMOS: the source's VSG is split between the source's VDS and the cascode's VDS, and at ff 125 C the lvt PMOS needs only 0.30 V of VSG at gm/ID 10 (L = 1.5 um, with 0.16 V of VDSAT in the tables), so both cannot be saturated there. At gm/ID 6 the source needs 0.46 V with 0.27 V of VDSAT, which leaves 0.2 V for a wide cascode of little VDSAT. The search therefore has the current density of the folding sources and the density of the bias cascodes against that of fcas (pcas_density) as variables, and the committed sizing runs the sources at gm/ID 6 and the bias cascodes at half of fcas's density. In the acceptance runs below mb_pcas keeps 32 mV at ff 125 C and mb_pdmir at least 153 mV.

## Polarity

Both polarities are sized by a small grid search at ss 125 C and then estimated at the nine points from the gm/ID tables (hand model, VSB = 0). The estimate checks the stack margins, the output swing, A0, the input capacitance (at most 0.15 pF, so that beta stays near 0.2), the folding-node pole and the time constant. The pick takes the polarity with fewer points outside the table, then fewer stack and input-capacitance failures, then fewer failures overall. The tables of both polarities are in `design/ota_polarity.txt`, made by `python3 -m lubeloop.sizing_ota` (`make polarity`).

We use the NMOS pair. A PMOS pair needs about 2.1 mm of width at L = 0.35 um for the same gm, because the lvt PMOS needs far lower current density for the same gm/ID, so its input capacitance is 1.5 to 1.8 pF and beta would collapse. Its drain margin is 5 mV at tt 125 C, and at ff 125 C the pair would need a VSG below 0 V, which is outside the table. The NMOS pair keeps at least 0.42 V of drain margin and 0.18 V on the tail at every point. Its weakness is the folding node, which sits on the slow lvt PMOS devices.

## The joint sizer

`lubeloop/ota_sizer.py` reads `design/requirements.toml` (Cs, Ci, OSR, the flicker allowance), the gm/ID tables and the parasitic model `design/ota_wiring.toml` (60 fF of wiring on each folding node and 20 fF on each output, the target of the next layout). The model also has the coupling of the folding nodes to each other, to their own outputs and to the other outputs; these are 0 until the redrawn layout has been extracted. Every file of the model must have both tables with every key, so an older file without the couplings is refused. A bad requirements file, table or model stops it with a message that names the file and the fault.

A point of the search is a structure and two currents. The currents are the pair current per input device and the folded-branch current. The structure is the length and gm/ID of every role (pair, folding source, folding cascode, return cascode, the NMOS sources tail, sink and cmfb, the reference diode), the headroom that each bias diode gives the current source under its cascode, the bias-branch current, the density of the PMOS bias cascodes against fcas, and the output common mode, each from a short list (`CHOICES`). `build()` turns a point into sizes from the tables at tt 27 C: each main device and its bias device share L and finger width, the finger width is the widest that keeps each mirrored current within 3 % of its target (10 % for the sink, whose share the common-mode loop trims), and the diodes are sized for their VGS. Two choices are left to the designer, with their reasons in the code: half of each sink is under cmc (the plan asks at least 30 %; half gives the common-mode loop more gain and lets sink and cmfb share one size), and the lengths and densities of the search's start.

The sizer accepts a point only on ngspice runs of its schematic (`lubeloop.accept`, below). Each round it calibrates the table model of the corner check (`lubeloop.corners`) on the simulation of the present point (ratios and offsets for the two crossovers and margins, A0, noise, supply, the swing and every device's VDS margin, and an effective settling window for the two-pole step), ranks every neighbour of the present point on that model (either current by 10 uA, later 5 uA, both currents by 5 %, or one structure variable to the next value of its list), runs the quick simulation of the best six (loops and operating points at ss, ff and tt 125 C and ss and tt -40 C, the step, the noise at ff 125 C), runs the whole acceptance of the best two of those, and moves to the best of them when it improves the objective by more than 1 uA. The objective is the least supply current at the worst point of a point that meets every row; a point that misses a row scores 10000 plus its shortfall. The search stops when a round brings no improvement at the 5 uA step, or after 12 rounds. `design/ota_search.txt` lists every round, every fully simulated point and the result.

### Acceptance (`python3 -m lubeloop.accept`)

The runs are on the sized schematic with every finger a kit device with the junction areas of a drawn finger, and the wiring capacitors of the parasitic model. `doc/benches.md` describes the decks. The limits:

| row | limit | where |
|---|---|---|
| step left at the falling edge of phi2 | under 0.35 % | ss 125 C, the port timing, 133 Ohm per switch, 0.15 pF and Cc per output |
| phase-2 loop margin | at least 65 degrees | nine points |
| hold-loop margin | at least 40 degrees | nine points |
| hold ringing when phi1 falls | under 0.1 % | nine points |
| DC gain | at least 47 dB | nine points |
| every device saturated | VDS at least VDSAT at the common mode and at plus and minus 0.15 V per side | nine points |
| noise, input-referred, in band | at most 60 uVrms with kT/C of the required Cs and the flicker allowance | worst of tt, ss and ff at 125 C |
| supply of the OTA with its bias | at most 565 uA | nine points |

### How the search got here

The search was run several times in this issue before the committed run; only the committed run's report is in the repository, and the figures below are from the logs of the earlier runs on the work machine.

1. Two searches on the table model alone, from the first OTA's lengths and densities and calibrated on one simulation, found no point that the calibrated model accepted, so nothing reached the acceptance runs.
2. The round-based search of this module, from the same start (12 rounds, 1714 s, one simulation per candidate and no quick runs): its nearest point had 114 uA per input device and a 124 uA branch and still missed the step (0.559 %), mb_pcas at ff 125 C (-46 mV) and the supply (565.2 uA at ff 125 C). Its operating point showed why the simulated supply ran 35 uA over the design: the short reference mirror (then at the NMOS sources' 0.7 um) and a bias branch near triode put 7 % more current into the folding sources at ff 125 C. The reference diode and its mirrors got their own length (2 um), which removed most of it.
3. From that point with the long reference mirror (stopped after one round): the step (0.564 %) and mb_pcas (-48 mV) still missed, and single-variable moves reached neither.
4. Hand probes with the quick acceptance run, at 140 uA per input device and a 100 uA branch unless said. They followed the analysis of the Sooch branch in "Bias" above: a lower gm/ID for the folding sources and wide bias cascodes, then the output common mode between the two swing limits.

| change from the probe before | step % | least A0 dB | supply uA, worst point | rows missed |
|---|---|---|---|---|
| folding source L = 0.7 um at gm/ID 12, fcas 0.7 um at 12, pair gm/ID 20, 150 and 95 uA | 0.142 | 41.6 | 644 | A0, supply, mb_psrc in triode |
| folding source L = 1.5 um at gm/ID 6, bias cascodes at half of fcas's density | 0.076 | 45.1 | 534 | A0, mb_pcas (-5 mV), m_fcas at the swing |
| folding source at gm/ID 8 | 0.010 | 46.9 | 538 | A0 at ff 125 C, mb_pcas (-22 mV) |
| back to gm/ID 6, fcas at gm/ID 14, return cascode L = 0.7 um | 0.202 | 47.2 | 535 | m_fcas at +0.15 V (-16 mV at ff 125 C) |
| output common mode 0.55 V | 0.123 | 49.2 | 535 | m_rcas at -0.15 V (-19 mV at ss 125 C) |
| output common mode 0.575 V | 0.155 | 48.3 | 535 | none |

5. The committed run starts from the last probe's structure at 130 uA per input device and a 100 uA branch, and lowers the current from there. The start is therefore a hand choice, said as such in `Structure`; the search from the first OTA's structure did not reach a point that meets every row.

### Result

The committed run (`python3 -m lubeloop.ota_sizer --workers 7`, 498 s on the work machine, `design/ota_search.txt`) simulated seven points in three rounds. Every one met every row; the search moved from 130 and 100 uA to a 95 uA branch target and then found no neighbour cheaper by more than 1 uA. The accepted point has 130 uA per input device and a folded branch of 90 uA (the source is 220 uA, mirrored in steps of 20 uA per side), 490 uA by design and 458 to 495 uA in the simulations. The runner-up is the same currents with the start's return-cascode length (494.8 uA).

| role | kind | L um | wf um | nf | W um | current uA |
|---|---|---|---|---|---|---|
| pair | nfet_01v8_lvt | 0.35 | 4.74 | 20 | 94.8 | 130 |
| tail | nfet_01v8_lvt | 1.00 | 1.85 | 52 | 96.2 | 260 |
| src | pfet_01v8_lvt | 1.50 | 4.55 | 44 | 200.2 | 220 |
| fcas | pfet_01v8_lvt | 0.70 | 4.85 | 64 | 310.4 | 90 |
| rcas | nfet_01v8_lvt | 1.00 | 4.52 | 10 | 45.2 | 90 |
| sink | nfet_01v8_lvt | 1.00 | 1.85 | 10 | 18.5 | 50 |
| cmfb | nfet_01v8_lvt | 1.00 | 1.85 | 10 | 18.5 | 40 |
| b_nref | nfet_01v8_lvt | 2.00 | 5.00 | 3 | 15.0 | 10 |
| b_nmir | nfet_01v8_lvt | 2.00 | 5.00 | 3 | 15.0 | 10 |
| b_pcas | pfet_01v8_lvt | 0.70 | 4.93 | 14 | 69.0 | 10 |
| b_psrc | pfet_01v8_lvt | 1.50 | 4.55 | 2 | 9.1 | 10 |
| b_pdiode | pfet_01v8_lvt | 0.70 | 1.49 | 1 | 1.5 | 10 |
| b_ncas | nfet_01v8_lvt | 1.00 | 2.51 | 2 | 5.0 | 10 |
| b_nsink | nfet_01v8_lvt | 1.00 | 1.85 | 2 | 3.7 | 10 |
| b_ndiode | nfet_01v8_lvt | 1.00 | 0.72 | 1 | 0.7 | 10 |

The sink carries 50 uA by its mirror and the cmfb half the other 40 uA of the branch, so cmc sits about 10 uA of the cmfb half's current below cmb in balance. The sink's mirror has 10 % of tolerance because its finger count steps by 2 fingers of 5 uA each per side.

The acceptance runs of this sizing (`make accept`, `design/ota_accept.txt`, on the work machine):

| point | A0 dB | phase-2 fc MHz | phase-2 PM deg | hold fc MHz | hold PM deg | hold ringing % | least VDS-VDSAT mV | at +-0.15 V mV | supply uA |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 51.8 | 136 | 74.2 | 360 | 51.0 | 0.0001 | 35 (m_src_n) | 30 (m_src_n) | 465.9 |
| tt 27 C | 51.6 | 120 | 71.9 | 314 | 46.2 | 0.0003 | 42 (m_src_n) | 35 (m_src_n) | 477.5 |
| tt 125 C | 49.4 | 98 | 70.9 | 259 | 43.3 | 0.0140 | 46 (m_src_n) | 23 (m_rcas_n) | 488.5 |
| ss -40 C | 52.0 | 131 | 74.9 | 349 | 52.4 | 0.0002 | 42 (m_src_n) | 37 (m_src_n) | 458.3 |
| ss 27 C | 52.0 | 116 | 72.6 | 305 | 47.7 | 0.0009 | 48 (m_src_n) | 42 (m_src_n) | 471.3 |
| ss 125 C | 50.0 | 95 | 71.7 | 252 | 44.8 | 0.0226 | 52 (m_src_n) | 10 (m_rcas_n) | 483.2 |
| ff -40 C | 51.6 | 142 | 73.3 | 371 | 49.3 | 0.0001 | 29 (m_src_n) | 24 (m_src_n) | 473.3 |
| ff 27 C | 51.2 | 124 | 71.0 | 324 | 44.4 | 0.0001 | 36 (m_src_n) | 29 (m_src_n) | 483.7 |
| ff 125 C | 48.7 | 102 | 70.2 | 267 | 41.8 | 0.0058 | 32 (mb_pcas) | 10 (m_fcas_n) | 494.7 |

The step at ss 125 C leaves 0.174 % at the falling edge of phi2. The OTA's sampled noise is 35.9 to 36.5 uVrms in band at 125 C, 57.3 uVrms with kT/C of the required 0.742 pF and the 10 uVrms flicker allowance. By slack the binding rows are A0 (48.69 dB at ff 125 C, 4 % over 47 dB), the hold-loop margin (41.8 degrees at ff 125 C) and the noise (57.3 uVrms); the step has half of its limit to spare. Every device is saturated at every point, but the least margins are thin: 29 mV of VDS over VDSAT at the common mode (m_src at ff -40 C) and 10 mV at plus or minus the swing (m_rcas at ss 125 C and m_fcas at ff 125 C). The corner check's own 50 mV margin is therefore not met at 7 of the 9 points (`design/ota_corners.txt`), and mismatch, not simulated here, eats into these margins.

The gain-boosted option was not sized. The plain point meets the DC-gain row, and the plan adds boosters only where that row needs them. Because A0 is the row with the least slack, boosters might let the PMOS devices shorten and lower the current; the search does not try that, and no booster amplifier is drawn.

The plan's probe of a plain folded cascode (529 uA, 140 MHz at 70 degrees before layout, no wiring) is matched on current: the accepted point draws 495 uA at its worst point with the parasitic model's wiring, and its phase-2 loop crosses at 95 MHz with 71.7 degrees at ss 125 C, which leaves 0.174 % of the step. Its crossover is lower than the probe's, so its settling relies on the margin and on the slewing that the wider tail buys, not on fc.


## Layout

`python3 -m lubeloop.layout.ota_layout` draws the cell from the sizing file with the primitives in `lubeloop/layout/`, still in the first OTA's floorplan: every matched group is one or more rows of fingers in a common-centroid order (A B B A, or A B C D D C B A for the sinks and cmfb halves), with a dummy finger at each end that is tied to its end column. Rows wider than 40 um are folded into several rows, each a whole number of periods of the pattern. Source and drain buses run in met2 over the diffusion where they fit, gate buses in met2 above each row, and every net has one met3 track in a channel on the right. The NMOS rows sit in a p-tap ring with a p-tap strip under each row, and the PMOS rows in one n-well with an n-tap ring and strips. Every port is labelled on its met3 track. The signal-following floorplan that the parasitic model asks for is the next issue; until then the extracted cell carries the old channel's wiring, which the sign-off's loopgain figures show.

The cell is 58.4 by 180.4 um (10538 um2 in Magic's count in the sign-off run), smaller than the first OTA's 12847 um2 but still over the whole integrator's stretch target of 10000 um2. In the sign-off run of the landed main (`signoff run signoff/integrator.toml` on the work machine) DRC and LVS pass (25 devices and 9 ports match), Magic extracts 1779 fF of wiring in the channel floorplan, and the loopgain bench on the extraction gives:

| point | A0 dB | phase-2 fc MHz | phase-2 PM deg |
|---|---|---|---|
| tt -40 C | 51.8 | 124 | 69.7 |
| tt 27 C | 51.6 | 109 | 67.6 |
| tt 125 C | 49.4 | 90 | 67.2 |
| ss -40 C | 52.0 | 121 | 70.5 |
| ss 27 C | 52.0 | 107 | 68.4 |
| ss 125 C | 50.0 | 88 | 67.9 |
| ff -40 C | 51.6 | 128 | 68.9 |
| ff 27 C | 51.3 | 112 | 66.8 |
| ff 125 C | 48.7 | 92 | 66.6 |

Against the schematic with the parasitic model the extraction loses 7 to 9 % of the crossover and 2 to 4 degrees of margin. The same sign-off run has the benches that the next issue asks for, on this extraction (`doc/benches.md`, "In the sign-off run"):

| point | hold fc MHz | hold PM deg | common-mode fc MHz | common-mode PM deg | step left at phi2 falling % |
|---|---|---|---|---|---|
| tt -40 C | 292 | 48.2 | 51 | 89.9 | 0.145 |
| tt 27 C | 256 | 44.5 | 46 | 89.9 | 0.448 |
| tt 125 C | 212 | 42.5 | 38 | 90.8 | 1.120 |
| ss -40 C | 286 | 49.2 | 52 | 90.4 | 0.169 |
| ss 27 C | 251 | 45.6 | 46 | 90.2 | 0.495 |
| ss 125 C | 208 | 43.6 | 38 | 91.2 | 1.070 |
| ff -40 C | 299 | 46.9 | 50 | 89.7 | 0.117 |
| ff 27 C | 261 | 43.2 | 45 | 89.7 | 0.387 |
| ff 125 C | 217 | 41.5 | 37 | 90.7 | 1.118 |

Both loop margins hold after extraction, but the step misses: 1.07 % is left at ss 125 C, against 0.174 % on the schematic with the parasitic model and the 0.5 % of the settling row. The channel floorplan's wiring (1779 fF in all) is far over the model's 60 fF per folding node and 20 fF per output; the signal-following floorplan of the next issue is to bring it down to the model, and until then this sizing does not settle after layout.

## Corner check

`python3 -m lubeloop.corners design/ota.toml` predicts from the gm/ID tables alone, at all nine points, every row the OTA must hold in the integrator, and writes one line per point with the reason of each failure (`make corners` writes `design/ota_corners.txt`). It solves the node levels of the bias network and of the signal path with the body effect of every stacked device, then takes A0 from the two cascoded output resistances, beta and the effective load in both phases, the crossover and margin of the phase-2 and hold loops as two-pole loops (the output and the folding node), the noise of the plan's expression with the tables' gamma of every current source, and the supply current. The network comes from `design/requirements.toml` with 0.15 pF outside and 0.05 pF of Cc on each output, and the wiring from the parasitic model `design/ota_wiring.toml`. The couplings enter as loads of the differential half circuit. A capacitor C between the folding nodes counts as 2C on each, because they move in opposite directions. A capacitor from a folding node to an output adds C to the folding node. Its current comes from the output, and the cascode passes most of it (the share gm/(gm + g_fold)) on to the output that moves with that folding node. The output load therefore drops by that share for the own output and rises by it for the other output, which moves the other way. The zero that such a capacitor leaves near gm/C is not in the two-pole model. On the committed sizing at tt 27 C, 40 fF to the own output lowers the check's phase-2 crossover by 1.3 % (1.7 % in the loopgain bench), and 40 fF to the other output lowers it by 11 % (10 %). A lookup outside the tables is a failed row that names the device, the point and the axis. The sizer uses it as its screen, calibrated on simulation; alone it keeps its own limits, with 50 mV of VDS over VDSAT.

For the committed sizing the check fails at 7 of the 9 points, on its 50 mV margin (m_sink and mb_nsink by 1 to 4 mV at most points, mb_pcas at 2 mV at ff 125 C), its input capacitance (0.152 pF against 0.15 pF at -40 C), its swing at ff 125 C (0.133 V) and its 120 MHz crossover at ss 125 C (118 MHz). Against the sizer's acceptance runs of the same sizing (`tests/test_corners.py`, the loopgain bench's network with the parasitic model on both sides):

| figure | tt 27 C, check / simulation | ss 125 C, check / simulation | allowed |
|---|---|---|---|
| A0 | 51.4 / 51.6 dB | 49.1 / 50.0 dB | 2 dB |
| phase-2 crossover | 150 / 120 MHz | 118 / 95 MHz | 20 %, missed |
| hold-loop crossover | 407 / 314 MHz | 319 / 252 MHz | 20 %, missed |
| phase-2 margin | 71.6 / 71.9 degrees | 71.4 / 71.7 degrees | |
| hold-loop margin | 47.1 / 46.2 degrees | 46.5 / 44.8 degrees | |
| supply | 490 / 477.5 uA | 490 / 483.2 uA | 5 % |
| VDS margins | m_cmfb 34 mV low, mb_pdiode 54 mV high, mb_csrc 35 mV high | m_cmfb 37 mV low, mb_pdiode 53 mV high, mb_csrc 42 mV high, m_rcas 36 mV high | 30 mV, missed |

The check runs 24 to 30 % fast on both crossovers, more than on the first OTA (14 to 20 %); the sizer calibrates it on every simulation (a factor of 0.81 on the phase-2 crossover and 4 degrees off the hold-loop margin in the committed run). The three misses are kept as failing tests, marked as expected failures with these figures.
