# OTA design note

The OTA is a fully differential folded cascode with an NMOS input pair (nfet_01v8_lvt). The pair folds into PMOS sources at vdd with PMOS cascodes (pfet_01v8_lvt), and each output returns to vss through an NMOS cascode and a sink that is split in two. One half of each sink sits on the bias voltage cmb and the other half on cmc, so the common-mode feedback controls half of the return current. The devices and their connections are in `lubeloop/ota.py`, and the sizes are in `design/ota.toml`, written by `python3 -m lubeloop.sizing_ota` (`make design`). The build reads the committed sizing file and never reruns the sizer.

| port | meaning |
|---|---|
| inp, inn | inputs, the integrator's virtual grounds, common mode vcmi = 0.9 V |
| outp, outn | outputs, common mode 0.6 V; the OTA is non-inverting from inp to outp |
| cmc | common-mode control, gate of the cmfb half of each sink |
| cmb | bias that cmc sits at in balance, for the switched-capacitor CMFB of the integrator |
| ibias | 10 uA reference current into the block |
| vdd, vss | 1.2 V and ground; vss is the only substrate tie |

## Bias

All bias voltages follow from the 10 uA that enters ibias. The NMOS diode on ibias (b_ndiode, W/L = 0.8/1.5) is also the gate of every NMOS cascode. Two copies of it (b_nmir) pull 10 uA each out of a Sooch-style PMOS branch (b_psrc under b_pcas, which makes vbp) and out of a PMOS diode (b_pdiode, which makes vbpc for the PMOS cascodes). A second PMOS branch copies vbp into a Sooch-style NMOS branch (b_ncas over b_nsink), which makes cmb. cmb drives the tail and the fixed sink halves. There are four branches of 10 uA, so the bias takes 40 uA, and none of them is in a loop with another, so the network needs no start-up circuit.

The core currents are set by width ratios to the bias devices of the same length. The tail is 21 times b_nsink, each folding source 24 times b_psrc, and each sink and cmfb half 6.5 times b_nsink.

| quantity | design value |
|---|---|
| tail | 210 uA (105 uA per pair device) |
| folding source | 240 uA per side |
| folded branch | 135 uA per side, at least 0.6 of the tail |
| sink and cmfb halves | 65 uA each per side at cmc = cmb |
| bias | 40 uA |
| total | 520 uA against 600 uA |
| output common mode and swing | 0.6 V and 0.15 V per side |

## Polarity

Both polarities are sized by a small grid search at ss 125 C and then estimated at the nine points from the gm/ID tables (hand model, VSB = 0). The estimate checks the stack margins, the output swing, A0, the input capacitance (at most 0.15 pF, so that beta stays near 0.2), the folding-node pole and the time constant. The pick takes the polarity with fewer points outside the table, then fewer stack and input-capacitance failures, then fewer failures overall. The tables of both polarities are in `design/ota_polarity.txt`, made by `python3 -m lubeloop.sizing_ota`. The figures below are from the first run, on a short table of two devices that has since been replaced; the rerun on the full tables (`--no-op`) makes the same pick for the same reason and leaves `design/ota.toml` as it was.

| point | pair margin V (N / P) | tail margin V (N / P) | pair fT GHz (N / P) | Cin pF (N / P) |
|---|---|---|---|---|
| tt -40 C | 0.650 / 0.450 | 0.204 / 0.463 | 2.95 / 0.23 | 0.135 / 1.529 |
| tt 27 C | 0.562 / 0.262 | 0.219 / 0.591 | 2.64 / 0.20 | 0.130 / 1.622 |
| tt 125 C | 0.453 / 0.005 | 0.237 / 0.766 | 2.20 / 0.15 | 0.127 / 1.795 |
| ss -40 C | 0.682 / 0.555 | 0.176 / 0.361 | 2.93 / 0.23 | 0.135 / 1.523 |
| ss 27 C | 0.594 / 0.369 | 0.189 / 0.489 | 2.62 / 0.20 | 0.131 / 1.602 |
| ss 125 C | 0.485 / 0.110 | 0.206 / 0.665 | 2.19 / 0.15 | 0.127 / 1.784 |
| ff -40 C | 0.618 / 0.343 | 0.233 / 0.564 | 2.97 / 0.23 | 0.135 / 1.537 |
| ff 27 C | 0.530 / 0.154 | 0.248 / 0.693 | 2.66 / 0.19 | 0.130 / 1.647 |
| ff 125 C | 0.420 / - | 0.266 / - | 2.22 / - | 0.127 / - |

We use the NMOS pair. A PMOS pair needs about 2.1 mm of width at L = 0.35 um for the same gm, because the lvt PMOS needs far lower current density for the same gm/ID, so its input capacitance is 1.5 to 1.8 pF and beta would collapse. Its drain margin is 5 mV at tt 125 C, and at ff 125 C the pair would need a VSG below 0 V, which is outside the table. The NMOS pair keeps at least 0.42 V of drain margin and 0.18 V on the tail at every point. Its weakness is the folding node, which sits on the slow lvt PMOS devices.

## Devices

The grid search of the table model gives unusable fold devices for the NMOS pair (a 4.6 mm PMOS cascode), because the short table has no body effect and its gain estimate runs about 6 dB low. The chosen polarity is therefore sized by a recipe in `lubeloop/sizing_ota.py`: a length, a finger width and a current density for each role, scaled by the budget currents. The densities were set with ngspice runs of the loop-gain bench at the nine points. The PMOS fold devices run at about 0.5 uA/um, because the lvt PMOS needs that to leave the 0.15 V output swing above 0.6 V with both devices saturated.

| role | kind | L (um) | wf (um) | nf | W (um) | current (uA) |
|---|---|---|---|---|---|---|
| pair | nfet_01v8_lvt | 0.35 | 5.00 | 16 | 80.0 | 105 |
| tail | nfet_01v8_lvt | 1.00 | 3.50 | 24 | 84.0 | 210 |
| src | pfet_01v8_lvt | 1.50 | 5.00 | 96 | 480.0 | 240 |
| fcas | pfet_01v8_lvt | 0.70 | 5.00 | 58 | 290.0 | 135 |
| rcas | nfet_01v8_lvt | 0.50 | 3.30 | 8 | 26.4 | 135 |
| sink | nfet_01v8_lvt | 1.00 | 2.17 | 12 | 26.0 | 65 |
| cmfb | nfet_01v8_lvt | 1.00 | 2.17 | 12 | 26.0 | 65 |
| b_ndiode | nfet_01v8_lvt | 1.50 | 0.80 | 1 | 0.8 | 10 |
| b_nmir | nfet_01v8_lvt | 1.50 | 0.80 | 1 | 0.8 | 10 |
| b_pcas | pfet_01v8_lvt | 0.70 | 5.00 | 7 | 35.0 | 10 |
| b_psrc | pfet_01v8_lvt | 1.50 | 5.00 | 4 | 20.0 | 10 |
| b_pdiode | pfet_01v8_lvt | 0.70 | 1.50 | 1 | 1.5 | 10 |
| b_ncas | nfet_01v8_lvt | 0.50 | 2.00 | 1 | 2.0 | 10 |
| b_nsink | nfet_01v8_lvt | 1.00 | 2.00 | 2 | 4.0 | 10 |

The pair, sources, sinks and cmfb halves take multiples of four fingers so that each matched row is a whole A B B A pattern. `load_sizing()` checks the file's schema when a later step reads it.

Note that the kit's models are binned on W, and at a bin edge some sizes fail in ngspice (for example W = 4 um at L = 1 um with nf = 2 gives a negative Pclm). The sizer and the extracted netlist instance one device per finger, so each finger must fall inside a bin.

## Operating point and loop gain

The DC operating point at the nine points (`design/ota_op.txt`) has the inputs at 0.9 V, 10 uA into ibias and an ideal bench loop from the output common mode to cmc. Every device of the signal path is saturated at every point. The least margins are 54 to 76 mV on the sinks and 63 to 90 mV on the folding sources. The supply current is 485 to 520 uA. Two bias devices are not saturated, mb_pcas by up to 59 mV at ff 125 C and mb_pdmir by up to 28 mV at ss -40 C, which moves the branch currents by a few percent and is listed as an open point.

The loop-gain bench (`benches/loopgain.sp`, described in `doc/benches.md`) gives these figures. The schematic columns come from `python3 -m lubeloop.sizing_ota` (`design/ota_loopgain.txt`, one device per finger, no junction areas). The extracted columns come from `signoff run signoff/integrator.toml` on the Magic extraction of `build/gds/ota.gds`.

| point | A0 dB schematic / extracted | UGF MHz schematic / extracted | PM deg schematic / extracted |
|---|---|---|---|
| tt -40 C | 50.9 / 50.9 | 165 / 120 | 76.9 / 68.5 |
| tt 27 C | 50.6 / 50.6 | 144 / 104 | 74.9 / 67.1 |
| tt 125 C | 48.3 / 48.3 | 117 / 84 | 74.3 / 67.8 |
| ss -40 C | 50.8 / 50.7 | 162 / 117 | 77.7 / 69.0 |
| ss 27 C | 50.8 / 50.8 | 141 / 102 | 75.6 / 67.5 |
| ss 125 C | 49.0 / 48.9 | 116 / 83 | 74.7 / 67.9 |
| ff -40 C | 50.6 / 50.6 | 167 / 122 | 76.2 / 68.1 |
| ff 27 C | 50.1 / 50.2 | 145 / 105 | 74.2 / 66.7 |
| ff 125 C | 47.4 / 47.5 | 119 / 86 | 73.9 / 67.7 |

The extraction lowers the unity-gain frequency by about 28 %. About a third of that is junction capacitance of the wide PMOS fold devices (the xschem netlist, which carries the kit's drain and source areas, gives 106 MHz at ss 125 C in `signoff sim signoff/integrator.toml loopgain --schematic --corner ss`), and the rest is wiring. Magic finds 357 and 305 fF of wiring on the folding nodes and 106 and 90 fF on the outputs.

## Layout

`python3 -m lubeloop.layout.ota_layout` draws the cell from the sizing file with the primitives in `lubeloop/layout/`. Every matched group is one or more rows of fingers in a common-centroid order (A B B A, or A B C D D C B A for the sinks and cmfb halves), with a dummy finger at each end that is tied to its end column. Rows wider than 40 um are folded into several rows, each a whole number of periods of the pattern. Source and drain buses run in met2 over the diffusion where they fit, gate buses in met2 above each row, and every net has one met3 track in a channel on the right. The NMOS rows sit in a p-tap ring with a p-tap strip under each row, and the PMOS rows in one n-well with an n-tap ring and strips. The rows are stacked so that the return cascodes face the folding cascodes across the gap between the two regions. Every port is labelled on its met3 track.

The cell is 57.7 by 222.7 um (12847 um2 in Magic's count), which is larger than the whole integrator's stretch target of 10000 um2. Most of it is the folding sources (960 um of PMOS at L = 1.5 um).

## Open points

These go to the joint sizer and the next layout pass.

- The unity-gain frequency of the phase-2 loop is 83 MHz at ss 125 C after extraction. The OTA time constant of at most 1.0 ns needs 159 MHz, so the settling row of the integrator will fail with this sizing. The effective load is larger than the budget's 0.35 pF because of the PMOS junctions and the wiring above.
- mb_pcas and mb_pdmir leave saturation at ff 125 C and ss -40 C.
- The corner check (below) has the body effect but still reads A0 1.4 to 1.9 dB low against the schematic.
- The cell area is over the integrator's stretch target.
- The joint search over noise, settling and current is a later issue.

## Corner check

`python3 -m lubeloop.corners design/ota.toml` predicts from the gm/ID tables alone, at all nine points, every row the OTA must hold in the integrator, and writes one line per point with the reason of each failure (`make corners` writes `design/ota_corners.txt`). It solves the node levels of the bias network and of the signal path with the body effect of every stacked device, then takes A0 from the two cascoded output resistances, beta and the effective load in both phases, the crossover and margin of the phase-2 and hold loops as two-pole loops (the output and the folding node), the noise of the plan's expression with the tables' gamma of every current source, and the supply current. The network comes from `design/requirements.toml` with 0.15 pF outside and 0.05 pF of Cc on each output. The wiring comes from `design/ota_wiring.toml`, which holds what Magic found on the first OTA (357 fF on a folding node and 106 fF on an output). A lookup outside the tables is a failed row that names the device, the point and the axis.

The committed sizing fails at all nine points. At ss 125 C it predicts, with the extracted wiring, a phase-2 crossover of 89 MHz at 72.1 degrees, A0 of 47.1 dB, a hold loop at 247 MHz with 46.6 degrees, a folding pole at 257 MHz, 53.9 uVrms of noise and 520 uA. The sign-off run of the extracted cell gives 83 MHz at 67.9 degrees and a hold loop at 206 MHz with 41.1 degrees, so the check is about 7 % fast on the crossover and 4 to 6 degrees generous on both margins there. Both say that the speed rows miss by a wide margin. The check also finds mb_pdmir out of saturation at every ss point and mb_pcas at ff 125 C, as the .op runs of the schematic do.

Against the schematic's runs, in `tests/test_corners.py`: the .op of `design/ota_op.txt`, and the loops of `design/ota_loops.txt` (`python3 -m lubeloop.accept design/ota.toml`, the loopgain bench's network with the drawn fingers' junctions, as the check has them, and no wiring; the hold loop is the same bench with Cs at 1 fF):

| figure | tt 27 C, check / simulation | ss 125 C, check / simulation | allowed |
|---|---|---|---|
| A0 | 49.2 / 50.6 dB | 47.1 / 49.0 dB | 2 dB |
| phase-2 crossover | 136 / 119 MHz | 108 / 94 MHz | 20 % |
| phase-2 margin | 75.3 / 73.2 degrees | 75.1 / 73.3 degrees | |
| hold-loop crossover | 409 / 340 MHz | 323 / 271 MHz | 20 %, missed at tt 27 C |
| hold-loop margin | 50.2 / 45.2 degrees | 49.7 / 44.6 degrees | |
| supply | 520 / 502 uA | 520 / 505 uA | 5 % |
| worst VDS margin difference | mb_pdiode 56 mV, m_cmfb 31 mV | mb_pdiode 57 mV, mb_pmir 46 mV, m_cmfb 32 mV | 30 mV, missed |

The check runs 14 to 20 % fast on both crossovers and 2 to 5 degrees generous on both margins. The earlier loopgain report (`design/ota_loopgain.txt`, 144 and 116 MHz) has no junction areas on the fingers, which is why its crossovers are higher than those of `design/ota_loops.txt`. The check gives each device its design current, while in the circuit the mirrors run a few percent off and the CMFB sets the gate of m_cmfb, which accounts for the cmfb margin and the supply. A0 read 3 dB low while the tables had VDS slices 0.1 V apart near the knee and were blended linearly. An .op of the schematic at tt 27 C showed the folding source's gds 30 % high in the table at its own operating point (VDS 0.245 V), so the tables got slices at 0.25 and 0.35 V and gds is now blended geometrically between slices. A0 is still 1.4 to 1.9 dB low, just inside the 2 dB that the test allows.
