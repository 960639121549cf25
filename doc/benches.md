# Benches

## Loop gain (`loopgain`)

The loopgain bench measures the differential loop gain of the OTA cell `ota` as it sits in the integrator during phase 2. Each side has Cs from the virtual ground to an AC-grounded reference, Ci from the opposite output back to that virtual ground (outp returns to inn, because the OTA is non-inverting from inp to outp), the stated external load of 0.15 pF at each output and the CMFB capacitor Cc of 0.05 pF from each output to cmc, which together make the budget's 0.2 pF per side. The values are `.param` lines at the top of `benches/loopgain.sp`.

| parameter | value | meaning |
|---|---|---|
| vcmi | 0.9 V | virtual-ground level, 0.3 V for a PMOS input pair |
| vcm | 0.575 V | output common mode, the sizing's out_cm (a test compares the two) |
| cs, ci | 0.75 pF, 0.25 pF | sampling and integrating capacitors per side |
| cload | 0.15 pF | external load per output (0.1 pF next-stage sampling capacitor, 0.05 pF quantizer feedforward path) |
| cc | 0.05 pF | CMFB capacitor per output |
| kcm | 100 | gain of the continuous common-mode loop |
| ibias | 10 uA | reference current into ibias |
| rdc | 1e9 Ohm | DC-only path from each virtual ground to vcmi |

The switched-capacitor CMFB has no DC path at cmc, so the bench replaces it with an ideal source, cmc = v(cmb) + kcm ((v(outp) + v(outn))/2 - vcm). The virtual grounds have no DC path either, since only capacitors and gates touch them. Without rdc, ngspice fails the operating point with a singular matrix at vgp. With 1e9 Ohm against 1 pF the pole lies near 160 Hz, six decades under the crossover, so the resistors hold the DC level and leave the loop alone where it is measured. They are no larger because ngspice converges the operating point to an abstol of 1 pA, which is 1 mV across 1e9 Ohm. With 1e15 Ohm the RC-extracted cell, whose gates hang on resistors of poly and li, settled a virtual ground 0.47 V from vcmi at ss 125 C.

The loop is broken between each network node (vgp, vgn) and the OTA input (inp, inn) by Tian's probe, a 0 V source plus a current source on each side, driven in antiphase. The deck runs two AC sweeps from 10 Hz to 10 GHz at 40 points a decade: first with ±0.5 V on the voltage sources, then with ±0.5 A on the current sources. With v1 the differential OTA input in the first run and i2 the differential current through the probe sources in the second, the loop gain is

    T = (i2 - v1) / (1 + v1 - i2)

which is Middlebrook's combination of the voltage and current return ratios. It includes the loading of the network by the OTA input capacitance, which a voltage injection alone misses. The derivation is in `lubeloop/loopgain.py`.

The deck writes `loopgain_op.txt`, `loopgain_v.txt` and `loopgain_i.txt` into its run folder, and `benches/loopgain_post.py` reads them from `$SIGNOFF_DIR` (or from a folder given on its command line, or the current folder). It prints these figures:

| figure | meaning |
|---|---|
| a0_db | differential output over differential OTA input at 10 Hz |
| t0_db | loop gain at 10 Hz |
| ugf_hz | first frequency where the loop gain falls through 0 dB, interpolated in log f |
| pm_deg | phase margin, the smallest over all 0 dB crossings |
| vgp_offset_mv, vgn_offset_mv | virtual-ground level minus vcmi at the operating point |

The script prints no figure and exits with 1 when the operating point is off (a virtual ground more than 10 mV from vcmi, or an output below 0.15 V or above vdd - 0.15 V), when the loop gain at 10 Hz is not negative feedback or never crosses 0 dB, when the sweep has fewer than 20 points a decade, or when a file is missing or has a line it cannot read. signoff then reports the run as giving no value, with the reason.

The DC operating point is open loop for the differential mode, because the feedback capacitors carry no DC. A mismatch sample with an input offset therefore puts an output at a rail, and the bench fails it. This bench is meant for nominal runs and is not given `samples`.

### Checks

`tests/test_loopgain.py` tests the measurement on synthetic bench files (both limits, both sides, missing and damaged files). It also runs the deck in ngspice on `tests/cases/loopgain/ota_linear.sp`, a two-stage VCCS stand-in with an input capacitance, and compares A0, UGF and phase margin with the loop gain of its half circuit in closed form (1 % on UGF, 1 degree on the margin). For that case `python3 benches/loopgain_post.py FOLDER` on the test's run folder prints a0_db = 60, ugf_hz = 6.30499e+08 and pm_deg = 59.5729, while the closed form gives 6.30503e8 Hz and 59.573 degrees. A voltage injection alone would read 6.58e8 Hz and 64.0 degrees there.

## OTA step (`benches/ota_step.sp`)

The step deck puts the OTA in the phase-2 network with the port timing and reads how much of a full-scale differential step is left at the falling edge of phi2. `python3 -m lubeloop.step design/ota.toml --corner ss --temp 125` writes the OTA from the sizing file (every finger a kit device with the junctions of a drawn finger), runs the deck and prints the error. It uses the schematic, not the extraction.

Each side has Cs with its bottom plate switched to vcmi in phase 1 and to the virtual ground in phase 2, and its top plate moved by a source at each phi2 rising edge, as the DAC does. Both switches in series with Cs have 133 Ohm, the 0.2 ns of RC that the budget allows with 0.75 pF. Two cycles run: the first takes the differential output from 0 to -0.3 V, the second across the whole range to +0.3 V, and phi2 of the second cycle stays high for a hold that ends 50 ns after the read. The error is read at the falling edge of phi2 (31.0 ns) against the value at the end of the hold (81.25 ns), so finite gain is not counted, and taken in % of the step from just before phi2 rose (`lubeloop/settle.py`). A run whose output still moves by 0.01 % of the step or more over the last 10 ns of the hold fails with that reason, because then the end of the hold is not the settled value. The hold was 200 ns until the cell was extracted with wire resistance, which made each run several times slower; on the RC extraction at ss 125 C the value at 81.25 ns lies within 0.003 % of the value at 231.25 ns. The post script also prints `error_max_pct`, the largest error over the 0.5 ns that end at the read, so that ringing which happens to cross zero at the read cannot pass for settled (design review F3). The loads are the 0.15 pF outside and Cc of 0.05 pF on each output. Cc goes to ground here, because a capacitor onto the node that the common-mode stand-in drives stalls the transient at every switch edge, and for a differential step cmc stays quiet. The stand-in is cmc = v(cmb) + (output common mode - vcm), of unit gain as the toolchain notes found stable. The deck runs with Gear integration: with the trapezoidal rule some sizings stalled at a clock edge while both switches were open ("timestep too small" at a source branch); on the first OTA both methods read the same error to 0.001 % (0.4059 and 0.4060 % at ss 125 C).

The hold run of the same deck (`lubeloop.step.ringing`) swaps in the lines marked `*hold:`: phi1 stays high from the start of cycle 2 and phi2 does not rise again, so the OTA stays in its hold loop, with Cs off the virtual ground, from the end of phase 2 of cycle 1 to the end of the run. The ringing is the part of the cycle-1 step that the output still moves after the time at which phi1 of cycle 2 falls (21.44 ns), when the quantizer samples. No source of the hold run has an edge after cycle 1, because a breakpoint in that state, even one that changes no level, stalled the transient at the common-mode source.

## Operating point with the output swing (`benches/ota_op.sp`)

The OTA alone, with two ideal bench loops: one holds the output common mode at vcm through cmc, the other drives the inputs apart about vcmi until outp - outn is twice `vswing`. `lubeloop.accept` prints VDS and VDSAT of every device at vswing = 0 and at plus and minus the 0.15 V swing per side, and the supply current drawn from vdd (with the 10 uA into ibias). A run whose outputs end more than 10 mV from the asked swing fails.

## Acceptance runs of a sizing (`python3 -m lubeloop.accept`)

`python3 -m lubeloop.accept design/ota.toml --report design/ota_accept.txt` (`make accept`) runs on the sized schematic, with the drawn fingers' junctions and the parasitic model of `design/ota_wiring.toml` (wiring capacitors to vss on the folding nodes, the outputs and the inputs, and coupling capacitors between the folding nodes and from each folding node to both outputs), every run that the joint sizer accepts a point on:

- the loopgain deck at the nine points, once as it stands (the phase-2 loop, and A0) and once with Cs at 1 fF (the hold loop of phase 1);
- the hold run of the step deck at the nine points (ringing);
- the operating-point bench at the nine points, at the common mode and at plus and minus the swing;
- the step deck at ss 125 C;
- a `.noise` run in the loopgain deck's network at the three 125 C points. It integrates the noise of the voltage across the two Ci (outp - vgn less outn - vgp, which is what the integrator keeps when phi2 falls) from 1 kHz to 100 GHz, refers it to the input through Cs/Ci and divides the power by the OSR for the in-band part. The total adds kT/C of both phases for the required Cs and the flicker allowance of `design/requirements.toml`. The integral from 1 kHz holds the flicker noise above 1 kHz as well, so that part is counted twice, on the safe side.

The benches take vcmi and the output common mode from the sizing's `[budget]`. A run that fails is a failed row named with its point. The limits are the issue's: step under 0.35 % at ss 125 C, phase-2 margin at least 65 degrees and hold margin at least 40 degrees with ringing under 0.1 % at all nine points, A0 at least 47 dB, every device saturated (VDS at least VDSAT) at the common mode and at plus and minus the swing, noise at most 60 uVrms and supply at most 565 uA at every point.

## First transient of the integrator (`benches/integrator_first.sp`)

The first bench of the integrator cell itself is a check of function, not of a specification row. The integrator runs with the port timing, 0.15 pF on each output, both inputs at 0.6 V, refp and refn at 0.9 and 0.3 V, vcm at 0.6 V, vcmi at 0.9 V and 10 uA into ibias, all from ideal sources. A fixed code sequence, 16, 14, 17, 15, 15, 16, 15, one code a period, steps the DAC; only d[14], d[15] and d[16] change, 6.3125 ns into each period, after phi1d has fallen and 1.5 ns before phi2 rises. Seven periods take 109.375 ns.

`lubeloop/first_transient.py` (through `benches/integrator_first_post.py`) reads the differential output and the common mode at fixed times: just before the first phi2 rises and at every falling edge of phi2. It prints each cycle's step (`step1_mv` to `step7_mv`), the largest distance of the common mode from vcm over the reads (`cm_error_mv`) and the common mode at the last read (`cm_last_v`). A missing or garbled record, one that ends before the last read, or samples more than 50 ps apart around a read fail the run. `tests/after_signoff/check_first_transient.py`, which `.ci/run` runs after the sign-off, compares each step of the extracted run with the hand value (Cu/Ci)[31 (inp - inn) - (2n - 31)(refp - refn)], which with Ci of 10 units is -60, +180, -180, +60, +60, -60 and +60 mV, within 5 %, and the common mode with vcm within 10 mV. The 10 mV is the least headroom (VDS - VDSAT) left at the swing edges in `design/ota_accept.txt`.

The control node cmc, the virtual grounds and the CMFB capacitors have no DC path, so the run starts from initial conditions without uic, taken from the integrator's own balance (below); the operating point then solves every RC piece of those nets too. The deck selects the KLU solver: on the RC extraction (about 26000 resistors, most of them on the rails) one period took over ten minutes with ngspice's default Sparse 1.3 and about one minute with KLU.

## The integrator's balance (`lubeloop/balance.py`)

The switched-capacitor CMFB has no DC operating point: cmc, the virtual grounds and the CMFB capacitors hang on capacitors and gates alone. In the steady state it settles where out_cm = vcm + cmc - cmb, and the OTA balances with cmc 40 to 54 mV under cmb, so the outputs sit that far under vcm, and further at some points. A start from a fixed level, as the first benches used (cmc at 0.591 V, the outputs at vcm, both found on the schematic at tt 27 C), is then tens of mV off at the other points, and at ff 125 C it held the settle bench's output common mode near 0.4 V.

Every integrator bench (first transient, settle and supply) therefore finds its start inside its own run, from the netlist under test. The deck carries three behavioural current sources from the top level onto the integrator's labelled inner nets: one forces cmc = cmb + out_cm - vcm, which is the CMFB's own DC relation, and two hold vgp and vgn at vcmi. Their strength is the parameter `standin`. The control block first solves an operating point with `standin = 1` and writes out_cm, cmc, cmb and vcm to `balance.txt`, then sets the parameters `out0` and `cmc0` of the `.ic` line to that balance with `alterparam`, sets `standin = 0` and resets the circuit, so the transients run without the stand-ins. A faulted copy, such as the half-width tail whose outputs balance near 0.68 V, finds its own start the same way. The operating point costs about 2 s on the schematic.

The post script of each bench reads `balance.txt` and fails the run when it is missing or garbled, or when the stand-in missed out_cm = vcm + cmc - cmb by more than 2 mV, and prints the balance (`balance_v`, `cmc_balance_v`). `tests/test_balance.py` checks that every integrator deck carries the same balance lines in one block before its first transient.

## Settle of the integrator (`benches/settle.sp`)

The settle bench takes the extracted integrator across its whole output range in one phase 2 and reads how much of the step is left where phi2 falls. The levels, loads and port timing are those of the first transient (0.15 pF on each output, refp and refn at 0.9 and 0.3 V, phi1 falling 2 ns before phi2 rises). The run starts from the balance with outp - outn at -0.3 V, samples an input of +0.6/31 V differential in one phase 1, and then switches code 11 onto the DAC, which by charge takes the output to +0.3 V: (Cu/Ci)[31 (inp - inn) - (31 - 2n)(refp - refn)] = 0.1 (0.6 + 9 x 0.6) = 0.6 V. The second run of the same deck (`alterparam dir = -1` and `reset`) starts at +0.3 V with the opposite input and code 20 and steps back. The bits sit on DC sources, so they are stable long before phi2 rises.

phi2 does not fall in this deck. It stays high for a 60 ns hold after the time where it would fall (15.375 ns), and the value at the end of the hold is the settled value, as in the OTA's step deck. `lubeloop/settle_bench.py` reads, for each direction, the error at 15.375 ns in % of the step (from just before phi2 rises to the end of the hold) and the largest error over the 0.5 ns before it, and prints the worse direction as `error_pct` and `envelope_pct`, then each direction's figures. The bench is held, so the output common mode at the read must lie within 20 mV of the balance the run started from, or the step was measured at another operating point of the OTA (design review H6 and J1). The post script prints that distance, worse direction, as `cm_offset_mv`, which the binding row `settling_cm_offset` holds to 20 mV, and each direction's signed figure. A run fails when the output still moves by 0.01 % of the step over the last 10 ns of the hold, when phi2 is high before 7.76 ns or falls during the hold, when the deck's read time or phi2 edge differ from the port timing, and when a record is missing, garbled or cut short.

The deck runs with Gear integration, KLU and a 200 ps ceiling on the timestep. The ceiling sets the cost of the hold: on the extraction at ss 125 C one direction took 141 s with 20 ps and 32 s with 200 ps, and read 6.2936 % and 6.2907 % (50 ps and 100 ps read 6.2908 % and 6.3026 %). The read is interpolated between samples at most 200 ps apart. The 60 ns hold comes from the same point: the down step overshoots and creeps back by about 0.2 mV with a time constant near 13 ns, which still moved 0.013 % of the step over the last 10 ns of a 40 ns hold and 0.004 % over those of a 60 ns hold.

## Supply current of the integrator (`benches/supply.sp`)

The supply bench runs the extracted integrator with the clocks going and six periods of the design case's own loop: the codes 16, 15, 13, 16, 13, 14 of the ideal behavioural run of the low tone from sample 32768 on, spread over the units by DWA from d[0], with the loop's input samples held on inp and inn (`tests/cases/supply/codes.toml`, written by `tests/cases/supply/make_codes.py`; `python3 -m lubeloop.supply` writes the deck's source lines from it). The bits and the input change 0.5 ns after phi1 falls. The 10 uA into ibias is drawn from vdd.

Every counted source carries a charge meter: a current-controlled current source copies the source's current into a 10 pF capacitor, whose voltage ngspice integrates with the circuit's own method. The charge between two times is then a difference of two meter readings, which stays exact with a timestep ceiling of 200 ps, far longer than a clock edge. The trapezoid of the same source currents read the rising-edge charge of a 1 kOhm and 100 fF test load 6 % low at that ceiling (`tests/test_supply.py`). `lubeloop/supply.py` prints:

| figure | meaning |
|---|---|
| idd_ua | charge from vdd over periods 3 to 6, divided by their length (the first two periods hold the start from the initial conditions) |
| input_ua | charge that phi1, phi1d, phi2, phi2d and d[30:0] deliver in the 1 ns after each of their rising edges in the same periods, over the same length |

An ideal source takes a gate's charge back when the gate falls, so the average current of a clock input reads near zero while a real driver spends C V f on it (design review G6). `input_ua` is that cost, which the modulator's clock generator and quantizer pay outside the block. A record that is missing, garbled, short of a column or of the counted periods, or with samples more than 200 ps apart, fails the run. The run starts from the balance (outputs at out_cm, cmc at its balance level), and the post script prints the output common mode where phi2 falls in the last period less that balance (`cm_end_offset_mv`) and how far that read moves from the second period to the last (`cm_drift_mv`). A clocked run has no held read, so those figures judge nothing. Each meter also has 1 GOhm to ground, because the balance's operating point ignores `.ic` and a meter node would float; over the 94 ns run that leaks under 1e-5 of the charge.

## Held-clock runs of the integrator (`python3 -m lubeloop.held`)

The held runs give the two static parts of the supply current on the schematic: the OTA's and the gates' leakage. `lubeloop/held.py` copies the xschem netlist, moves the OTA instance's vdd pin onto a 0 V source inside the integrator, holds the clocks in phase 1 (phi1 and phi1d high) or phase 2 (phi2 and phi2d high) with code 16 on the bits, and solves an operating point with the balance's stand-ins. The leakage is the current from vdd less the OTA's and the 10 uA reference. The two phases are weighted by the time phi2d is high, 7.7125 ns of the 15.625 ns period, because every gate is gated by phi2d. `make integrator-held` runs both phases at the nine points (18 operating points, about 8 s each) and writes `design/integrator_held.txt`; `tests/test_held.py` reruns ff 125 C in CI, compares it with the committed file within 2 % (0.2 uA on the leakage) and fails when the weighted leakage there exceeds 10 uA. A record that is missing or garbled, an operating point that does not converge, or a balance that misses out_cm = vcm + cmc - cmb by 2 mV fails the run.

`python3 -m lubeloop.supply_count` (`make integrator-supply`) adds the OTA and reference of the held runs, the sizer's switching charge at each point (`design/integrator.toml`, `[supply.points]`) and the weighted leakage into `design/integrator_supply.txt`. `tests/after_signoff/check_supply_count.py` runs the schematic supply bench at ff 125 C and tt 27 C through `signoff sim` (about 15 s on two cores) and fails when the count and the bench lie more than 5 % apart.

## Time budget of the sign-off

The sign-off must fit within 45 minutes on two cores, so that CI ends within 60. Every bench of the integrator runs on its RC extraction, which ngspice solves with KLU. What a run costs is set by its timestep and by the cost of factoring the matrix at each step.

The layout with the standard-threshold gates does not fit. Its extraction has 29643 resistors and 12638 capacitors (25738 and 11431 before), and 21530 and 22678 resistor ends on vdd and vss (16916 and 19964). In a standalone run of the settle deck at ss 125 C, up direction, on one core, ngspice took the same 438 time points as on the first layout (441) but spent 36.1 s factoring the matrix against 19.4 s, 48.9 s of transient against 35.2 s. The rail mesh of the redrawn gate rows is the likely cause of the extra fill-in; the small netlist of wide rail straps is the redraw of issue 28 (design review H5, H7). Each integrator run also solves its balance first, 8 to 36 s of one core on the extraction.

The table gives the one-core time of every run of the clean-clone CI run of this issue, pinned to two cores (`taskset -c 6,7`, `-j 2`): spec took 2854 s and faults 1025 s, 64.7 minutes of sign-off and 75.2 minutes of CI, against 1462 s, 622 s, 34.8 and 41.5 minutes on the first layout. The first-layout column is from the pinned run of the settle and supply issue.

| bench | cell | simulated per run | runs a point | points | one core | at ss 125 C | first layout, at ss 125 C |
|---|---|---|---|---|---|---|---|
| loopgain (phase 2 and hold loop) | ota | AC | 2 | 9 | 10.5 min | 24 s | 11 s |
| cmloop | ota | AC | 1 | 9 | 4.8 min | 23 s | 12 s |
| ota_step (20 ps ceiling) | ota | 81 ns | 1 | ss 125 C only from now on (9 in that run, 9.5 min) | about 1 min | 59 s | 27 s |
| integrator_first (50 ps ceiling) | integrator | 109 ns and the balance | 1 | 1 (tt 27 C) | 6.8 min | not run there | 3.3 min at tt 27 C |
| settle (200 ps ceiling) | integrator | the balance, then 2 x 75 ns | 1 (both directions) | 9 | 21.1 min | 126 s | 56 s |
| supply (200 ps ceiling) | integrator | the balance, then 94 ns, six clocked periods | 1 | 9 | 34.9 min | 227 s | 118 s |
| tail fault (the settling row alone, one job) | integrator | as settle, after the copy's build and extraction | 1 | 9 | most of the 1025 s of faults, all on one core | | 67 s |

The loopgain and cmloop runs of the unchanged OTA also took about twice as long as in the earlier run, so part of the rise may be the machine and not the netlist; the settle deck's standalone comparison above is on one machine.

The benches of the plan that do not exist yet (gain, range, psrr, noise, sndr; the estimates of the settle and supply issue) have no room left at all. What this issue took out: the OTA step bench runs at ss 125 C only, as the second method of `tests/after_signoff/check_settle.py`, now that the integrator's settle bench carries the settling row at nine points (H5). The levers that remain are those of the first layout: a small extraction, fewer levels and periods in the gain, range and fit stimuli, and the tail fault's nine runs on one core while it cannot be caught. No limit changed.

## In the sign-off run

`signoff/integrator.toml` runs these benches on the RC extraction of `ota` (`parasitics = "rc"`) at the nine points, as stretch rows that gate nothing but one:

- `loopgain`: A0, crossover and margin of the phase-2 loop (`ota_a0`, `ota_ugf`, `ota_pm`), and the same deck with Cs at 1 fF for the hold loop of phase 1 (`ota_hold_ugf`, `ota_hold_pm`, through the row's `at = {cs = ["1f"]}`). The sizer accepts a point at 65 degrees or more for the phase-2 loop and 40 or more for the hold loop.
- `ota_step`: the step deck above, with `benches/ota_step_post.py` (`lubeloop.step.post`) reading its `step.txt` and printing `error_pct` (`ota_step_error`), at ss 125 C only. It is the OTA's share of the settling row and the second method of the integrator's settle bench.
- `extraction` (`lubeloop/extraction.py`, a command bench with no corners): it reads the extracted netlist of `ota` against the schematic netlist and prints the wiring of the folding nodes, outputs and inputs (every capacitor that touches the net, the RC pieces of a net counted as one), the couplings of the folding nodes to each other and to the outputs, and `stray_devices`, the number of extracted transistors that match no schematic device by model, size and nets and are no dummy with gate, drain and source on the rail of their well. LVS drops a device whose terminals all sit on one net, so a dummy shorted onto a signal net passes LVS while it loads that net (design review F1). `ota_stray_devices` is the one binding row of the OTA, at most 0; the wiring rows are stretch rows. `.ci/run` then checks that `design/ota_extracted.toml`, the committed summary that the parasitic model is tested against, is what the run extracted (2 % on every figure).
- `cmloop` (`benches/cmloop.sp`, `lubeloop/cmloop.py`): the loop gain of the common-mode loop through cmc. The OTA sits in the phase-2 network of the loopgain bench, and Cc and Csc (0.05 pF each per side, Csc until the integrator's sizing sets it) connect each output to a sense node, which is the capacitive divider of the switched-capacitor CMFB in phase 2. Tian's probe breaks the loop between the sense node and cmc (a 0 V source and a current source into cmc, one AC run each). The sense node has no DC path, so the ideal common-mode loop of the other benches sets its DC level through 1e9 Ohm, whose pole against the divider lies near 800 Hz, five decades under the crossover. The post script prints the loop gain at 10 Hz, the crossover and the margin (`ota_cm_ugf`, `ota_cm_pm`); the design's floor is 45 degrees, which the sizer does not screen. `tests/test_cmloop.py` checks the measure against a single-pole loop worked by hand.
- `integrator_first` at tt 27 C only (stretch rows `first_step1` to `first_step7`, `first_cm_error`, `first_cm_last`), as described above.
- `settle` (the binding row `settling`, at most 0.5 %, and the stretch row `settling_envelope`) and `supply` (the binding row `supply`, at most 600 uA, and the stretch row `supply_inputs`) on the RC extraction of `integrator` at the nine points, as described above. `.ci/run` then runs `tests/after_signoff/check_settle.py`, which prints the settle figure at ss 125 C beside the OTA step bench's at the same point and keeps their disagreement as a listed miss, and `tests/after_signoff/check_supply_hand.py`, which compares the supply figure at ss 125 C with the hand figure of `lubeloop/supply_hand.py` within 10 %.
- the fault `tail_half_width` (`tests/faults/tail_half_width.patch`), whose copy signoff rebuilds with `make netlist layout` and runs on the settling row alone.
- `integrator_wiring` (`lubeloop/extraction.py --wiring`, a command bench with no corners): the capacitance of every extracted capacitor that touches vgp, vgn, bpp and bpn, the integrator's virtual grounds and the shared plates of its Cs units (stretch rows `integrator_wiring_vgp` and so on). The MIM units themselves are devices and are not counted.
