Design review
=============

The plan for the first integrator went through a design review before any cell was drawn, and each fault it found was fixed in the plan without easing a requirement. This page keeps the project's side of it: for every row, the test or run that is meant to catch the case, and how much of that exists today. The figures in the failing cases are the estimates of the review itself. We have not rerun them here, and the runs named in the last column are the ones that will.

A row is only counted as covered when its test or run is in the repository and runs in CI. Where part of it exists, the row says "partly" and names that part. Rows that are not covered yet name what will cover them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and status
   * - R1
     - With Ci equal to Cs, the first integrator peaks at about 75.5 mV (hand bound 77 mV), because it only carries shaped quantization noise. Scaling that peak to 0.225 V takes Cs/Ci near 2.98, so beta drops from the assumed 0.43 to about 0.2, and the original loads would need about 1000 uA to settle.
     - serious
     - Cs/Ci comes from the loop before sizing. The load is cut to about 0.2 pF per side, and the budget is redone at ss 125 C with the supply row marked at risk.
     - A requirements test that Cs/Ci of the design case is within 5 % of 2.98 and that the unit-gain peak stays under the hand bound, plus the sizer's supply prediction at all nine points. Partly: ``tests/test_loop.py`` checks both on the scaled behavioural loop (Cs/Ci = 2.991, peak 75.2 mV against 77.0 mV), and ``design/requirements.toml`` carries the ratio to the sizer. The supply prediction at all nine points is ``design/integrator_supply.txt`` (``lubeloop.supply_count``: the OTA and leakage of the held runs and the sizer's switching charge), which ``tests/after_signoff/check_supply_count.py`` compares with the schematic supply bench at ff 125 C and tt 27 C within 5 % in CI.
   * - R2
     - One reference pair drives the whole of Cs. A sample at u = 0 then steps the output by 1.76 V, far outside the range, so the fit cannot measure charge transfer where the loop actually works.
     - serious
     - Cs is built as the 31-unit DAC, with each thermometer bit gated by phi2 inside the block. The pointer logic stays outside.
     - LVS of the 31 units per side, the fit bench applying DAC codes next to the input, and the SNDR row. Partly: the integrator is drawn with 31 gated units a side and passes LVS in ``signoff run``, and its first transient (``benches/integrator_first.sp``) steps the extracted cell with a fixed code sequence and compares each step with Cs/Ci by hand (``tests/after_signoff/check_first_transient.py``). The fit bench and the SNDR row are later issues.
   * - R3
     - The OTA noise budget counted only the input pair and divided by beta. With the sinks and sources included NF is about 3, and because the charge is kept every cycle, beta belongs in the numerator.
     - serious
     - The input-referred OTA noise is taken as 2kT gamma NF beta/(C_Leff OSR), both in the sizer and in the hand check.
     - A unit test of the expression against a hand value at one point, and the noise bench against its transient-noise check at tt 27 C. Partly: ``lubeloop.requirements`` sizes Cs with the expression and ``lubeloop.corners`` predicts the noise row with it, and ``tests/test_requirements.py`` checks it against 30.49 uVrms worked by hand for gamma 0.73, NF 3, beta 0.21, 0.34 pF and 125 C. The bench comes with the noise issue (``unbuilt:bench:noise_trnoise`` on ``signoff/pending``).
   * - R4
     - The settling window had no room for the non-overlap, the phi2d skew and the two switches in series with Cs (about 1.8 ns of RC with 5/0.35 um switches), so the error came out near 0.86 %. Reading the output "after 7.8125 ns" would also fall after phi2 has opened.
     - serious
     - The window is budgeted item by item. The OTA time constant is at most 1.0 ns at ss 125 C with high capacitance, and the switch RC at most 0.2 ns. The error is read at the falling edge of phi2 against the value the same circuit reaches after a long hold.
     - The settle bench, and a unit test of the settling measure on synthetic waveforms just inside and just past 0.5 %. Covered: the settle bench (``benches/settle.sp``, ``lubeloop/settle_bench.py``) reads the error where phi2 falls against the end of a 60 ns hold on the RC extraction at the nine points in every sign-off, on the binding row ``settling``, and ``tests/test_settle.py`` and ``tests/test_settle_bench.py`` check the measure on synthetic waveforms just inside and just past 0.5 %. The row is open on ``signoff/pending``.
   * - R5
     - A PMOS pair at ff 125 C has an lvt \|VGS\| near 0.1 V, so with vcmi at 0.3 V it keeps only about 0.14 V of VSD and A0 falls to about 40 dB. At ss -40 C the same pair needs 0.75 V and leaves the tail no headroom.
     - serious
     - The input polarity is a sizer decision taken from all nine points. The stack, A0, swing and folding-node pole are checked at each point, and the layout generator takes the polarity as a parameter.
     - The corner check output for both polarities in ``design/``, and the gain row at ff 125 C. Partly: ``lubeloop.polarity`` picks the polarity from all nine points and writes the comparison of both polarities to ``design/``. The gain row at ff 125 C comes with the integrator.
   * - R6
     - An AC or .noise bench with the OTA in a purely capacitive phase-2 network has no DC path at the virtual grounds. ngspice then reports a singular matrix, or after source stepping leaves the virtual grounds 0.39 V and 0.05 V away from their bias without any error.
     - serious
     - Those benches get a DC-only path to vcmi at each virtual ground, and they fail when a virtual ground sits more than 10 mV from vcmi.
     - The loopgain and noise benches print the check, and a unit test shows that a bad operating point fails the bench. Partly: the loopgain bench has the DC-only paths and the 10 mV check, with its unit test in ``tests/test_loopgain.py``. The noise bench is a later issue.
   * - R7
     - With W and L swapped in the table lookup, the input device (hundreds of um wide) is looked up at an L far outside the table. A sizer rerun then exits with a range error, which signoff counts as no catch.
     - serious
     - The fault is a command fault on the corner check. The corner check reports any out-of-table lookup or missing row as a failed row with its reason and never crashes.
     - The fault entry itself, and a unit test of the corner check on an out-of-range design. Partly: ``tests/test_corners.py`` checks that a lookup outside the tables is a failed row naming the device, point and axis, and that the planted fault (``tests/faults/swapped_wl.patch``) turns all nine rows into such failures. The ``[[fault]]`` entry waits for a sizing that passes the corner check (``unbuilt:fault:swapped_wl``).
   * - R8
     - With Cs halved in the layout, signoff keeps only nets labelled in the top cell. The Cs plate nets had no label, so the noise script would not find Cs and the fault would go uncaught.
     - serious
     - The shared bottom-plate net of each side is labelled. The noise script sums the MIM capacitance on it and fails with a reason when the label is missing.
     - The two fault entries (lvs and spec:noise), and a unit test on a netlist fixture without the label. Partly: the integrator layout labels bpp and bpn on their met4 tracks in the top cell (``tests/test_integrator_layout.py``), and the ``integrator_wiring`` bench reads the extracted capacitance on them. The noise bench and both fault entries are a later issue (``unbuilt:fault:cs_half_lvs``, ``unbuilt:fault:cs_half_noise``).
   * - R9
     - A native input switch that is open in phase 2, with refn on its plate side, leaks 2 to 8.4 uA into the refn switch at ff 125 C, and the amount depends on the input.
     - minor
     - The switch table was corrected. Every open switch is checked at ff 125 C against the switch that holds its node, a T-switch is allowed, and settling is taken against the circuit's own settled value.
     - The corner check rows for switch leakage, and the fit's charge-transfer sweep at ff 125 C. Partly: ``lubeloop.integrator_sizer`` checks every open switch at the nine points against the switch that holds its node and widens the holder until the error is at most 0.84 mV (``design/integrator_switches.txt``, ``tests/test_integrator_sizer.py``); the refn switch is sized by that case. The reference switches' own off current at VGS = -0.3 V is not judged, because the tables start at VGS = 0. The fit is a later issue.
   * - R10
     - With the tail at half width and cmc controlling only a small share of the sink current, the outputs run to a rail and a settle measure based on crossings voids the run.
     - minor
     - cmc controls at least 30 % of that current, and the settle bench measures at fixed times.
     - The tail fault entry. Partly: the fault ``tail_half_width`` (``tests/faults/tail_half_width.patch``) is in ``signoff/integrator.toml`` and runs on the settling row in every sign-off, and the settle bench reads at fixed times. signoff counts no catch while the settling row fails without the fault too, so the fault is open on ``signoff/pending``. The sizer checks that cmc sets at least 30 % of the sink current (44 % in ``design/integrator.toml``).

Second review
-------------

A second review of the plan (issue 6) added three cases. They change benches and port timing rather than the cell, so they are kept apart from the first table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - failing case
     - rule
     - status
   * - C1
     - The SNDR test tone sits near the band edge, so its distortion is invisible. At 1.9 MHz both HD2 and HD3 land out of band, and a third harmonic at -50 dBc from native-switch leakage at ff 125 C would still pass a noise-limited 74 dB result.
     - The SNDR bench also runs the 40 mismatch runs with a coherent -2.5 dBFS tone below fB/5 (about 0.39 MHz), and it reports the worse of the two tones.
     - Partly: the behavioural loop runs the 40 mismatch runs at 1.950 MHz and 0.390 MHz and the requirements step takes the worse tone (``lubeloop loop`` prints both). The SNDR bench with the fitted integrator is a later issue, and the row is open on ``signoff/pending`` under ``integrator:spec:sndr*``.
   * - C2
     - No bench loads the outputs with the next stage, so settling can pass on an unloaded output.
     - The integrator outputs carry a stated external load of 0.15 pF per side (0.1 pF for the next stage's sampling capacitor and 0.05 pF for the quantizer feedforward path). With the block's own CMFB capacitor of 0.05 pF this is the budget's 0.2 pF per side, and the OTA's own junctions and wiring come on top. The sizer and the loopgain, settle and fit benches connect it.
     - Partly. The loopgain bench connects it (``benches/loopgain.sp``, 0.15 pF from each output to vss and 0.05 pF to cmc), and the first sizing was set with that bench. The integrator's first transient, settle and supply benches load each output with it too (``benches/integrator_first.sp``, ``benches/settle.sp``, ``benches/supply.sp``). The fit bench is a later issue.
   * - C3
     - The clocks leave only the 0.25 ns non-overlap between phi1 falling and phi2 rising, which is the time the quantizer and the DWA logic have to produce the DAC code.
     - The port timing lets phi1 fall early, so that a decision time of 2 ns is left before phi2 rises. phi2 keeps its length (half the period less the non-overlap), and phase 1 gives up the time.
     - Partly: ``design/requirements.toml`` carries the port timing, and the requirements step takes the length of phi2 from it for the slew rate. The integrator's first transient, settle and supply benches run with the port timing (``benches/integrator_first.sp``, ``benches/settle.sp``, ``benches/supply.sp``), and the settle bench fails a deck whose read time or phi2 edge differ from it. The gain, range, noise and sndr benches come in issues 19 to 21 with the same timing, and their rows are open on ``signoff/pending``.

Port timing for C3
~~~~~~~~~~~~~~~~~~

The clock period is 15.625 ns (64 MHz). Times below are taken from the rising edge of phi1. Compared with symmetric clocks, only the falling edge of phi1 moves, 1.75 ns earlier, so phi2 keeps both its length and its place in the period.

.. list-table::
   :header-rows: 1

   * - signal
     - rises at (ns)
     - falls at (ns)
     - high for (ns)
   * - phi1
     - 0
     - 5.8125
     - 5.8125
   * - phi1d
     - 0
     - 5.9625
     - 5.9625
   * - phi2
     - 7.8125
     - 15.375
     - 7.5625
   * - phi2d
     - 7.8125
     - 15.525
     - 7.7125

The intervals that define it:

.. list-table::
   :header-rows: 1

   * - interval
     - from
     - to
     - length (ns)
   * - decision time
     - phi1 falling
     - phi2 rising
     - 2.0
   * - non-overlap
     - phi2 falling
     - phi1 rising
     - 0.25
   * - delayed-clock skew
     - phi1 or phi2 falling
     - phi1d or phi2d falling
     - 0.15

phi2 is high for 7.8125 - 0.25 = 7.5625 ns. phi1 is high for what is left of the period, 15.625 - 7.5625 - 2.0 - 0.25 = 5.8125 ns. The thermometer bits d[30:0] are produced in the decision time and must be stable before phi2 rises. Only the falling edges of phi1d and phi2d are delayed, and phi2d still falls 0.10 ns before phi1 rises, so phi2d and phi1 never overlap at the ports.

Review of the revision after the first extraction
-------------------------------------------------

The plan was revised when the first OTA came back too slow after extraction, and a review of that revision ran half circuits of the folded cascode and found five more cases. The figures in the failing cases are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - test or run, and status
   * - E1
     - The input gm was taken as 2 pi fc C_Leff/beta with 0.05 pF for the OTA's own output and no loss at the folding node. In a half circuit the output devices add 0.08 to 0.10 pF and the folding source's conductance takes 12 to 18 % of the signal current, so 160 MHz would cost about 200 uA per input device.
     - The sizer closes on a simulated step of the sized OTA in the phase-2 network, and the load counts the OTA's own output devices.
     - Partly: the joint sizer (``python3 -m lubeloop.ota_sizer``, ``design/ota_search.txt``) accepts a point only on ``lubeloop.accept``, whose step run puts the sized schematic, with the kit's junctions and the parasitic model, in the phase-2 network with the port timing and the budget's switch resistances (``design/ota_accept.txt``); no gm formula sizes the pair. The sign-off run's ``ota_step`` bench reads the same step on the extracted cell: 1.07 % at ss 125 C in the first OTA's channel floorplan, and 0.298 % on the signal-following floorplan with RC extraction, against 0.229 % on the schematic with the parasitic model calibrated on that extraction.
   * - E2
     - A PMOS cascode at L = 1 um puts the folding pole under 0.2 GHz, while at 0.5 um a half circuit gives only 44.6 to 47.7 dB of A0.
     - DC gain at all nine points is searched together with the folding pole, with a target of 47 dB in the full-cell run; a longer PMOS source and gain-boosted PMOS cascodes are compared.
     - Partly: A0 of at least 47 dB at all nine points is an acceptance row of the sizer, in the same search as the lengths of the folding source and cascode (``tests/test_accept.py`` has the row just inside and just past). The plain option is searched; the gain-boosted option is compared only on the binding rows of the plain point (``design/ota_search.txt``, Options), and no booster amplifier is drawn.
   * - E3
     - In phase 1 Cs leaves the virtual ground, beta rises to about 0.57, and with a 1 um cascode the hold loop has 15 to 22 degrees of margin and rings for 10 to 17 % at the end of phi1.
     - A hold-loop bench at all nine points, with at least 40 degrees and ringing under 0.1 % before phi1 falls.
     - Partly: the sizer's acceptance has the hold loop (the loopgain bench with Cs at 1 fF) and the ringing (the hold run of ``benches/ota_step.sp``, read when phi1 falls) at all nine points on the schematic, and the sign-off run has the hold loop on the extracted cell (the loopgain bench with Cs at 1 fF, 44.2 to 55.3 degrees over the nine points on the signal-following floorplan).
   * - E4
     - A two-pole loop at 160 MHz and 60 degrees settles to 0.5 % only after 6.34 ns and leaves 0.76 % at 5.71 ns; at 65 degrees it leaves 0.22 %.
     - Settling is budgeted from the two-pole step response, with a phase-2 margin of 65 to 76 degrees.
     - Covered: ``tests/test_settle.py`` checks the closed-form two-pole step against 0.76 % and 0.22 % and the step-error measure against it; the sizer accepts on the simulated step (under 0.35 % at ss 125 C) and a phase-2 margin of at least 65 degrees at all nine points, and its table screen bounds the step by the two-pole response (``tests/test_ota_sizer.py``). The integrator's settle bench (``benches/settle.sp``) reads the step with the same measure on the extraction at the nine points in every sign-off.
   * - E5
     - Reference switches sized for 0.2 ns of RC with a 26.6 fF unit need 2.7 um of PMOS and 1 um of NMOS, and 31 units toggling every period draw 41 to 62 uA against the 20 to 35 uA budgeted.
     - The switches are sized from the RC window at the worst corner and their toggled capacitance is in the supply budget (30 to 60 uA).
     - Covered: the integrator sizer sizes the reference switches from the RC window at the worst of the nine points and prints the capacitance its gates charge in one period, 1324 fF from vdd at ff 125 C, 101.7 uA at 64 MHz, still over the 30 to 60 uA budgeted (a listed miss in ``tests/test_integrator_sizer.py``, ``doc/integrator.md``). The supply bench (``benches/supply.sp``, ``lubeloop/supply.py``) runs the clocks and six periods of the design case's codes on the extraction at the nine points in every sign-off, on the binding row ``supply``, and ``tests/after_signoff/check_supply_hand.py`` compares it at ss 125 C with a hand figure from the layout.

Findings from the second extraction, and the review after them
---------------------------------------------------------------

The joint sizer's OTA, extracted in the channel floorplan, left 1.07 % of the step at ss 125 C. Variants of that extracted netlist found three causes (F1 to F3), and a review of the revised plan found six more cases between the parts (G1 to G6). The figures in the failing cases are those of the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - test or run, and status
   * - F1
     - Each row's end dummies were tied to the net at the row's end, so eight PMOS dummies hung on fold_n and none on fold_p. LVS drops a device whose terminals share one net and passes.
     - Dummies on a diffusion of their own, every terminal on the rail of their well; both sides of a matched row carry the same dummies.
     - Covered: ``lubeloop/layout/strip.py`` draws each island's dummies so; ``tests/test_layout.py`` checks that every dummy of the signal path has gate, drain and source on its rail and that the dummies of each strip lie symmetric about the centre; the sign-off run's ``extraction`` bench counts every extracted transistor that matches no schematic device and is no rail dummy, and the binding row ``ota_stray_devices`` (at most 0) reads 0 on the redrawn cell (``tests/test_extraction.py`` has a shorted device on fold_n and a dummy with its gate on vbp as strays).
   * - F2
     - Magic found 70.5 fF between the folding nodes, 45 fF from each to its own output and 25 fF to the other output, which the sizer's model did not have.
     - The folding-node wires never run beside each other or beside their own output; the model carries the three couplings, calibrated on the extraction.
     - Covered: in the redrawn cell a folding node and its output leave the cascode on opposite sides and the two folding nodes never share an x range (``tests/test_layout.py``); the extraction reads 0.2, 9.7 and 0.1 fF; ``design/ota_wiring.toml`` has the couplings, the acceptance runs put them in the schematic, and ``tests/test_wiring_model.py`` holds the model within 25 % of the committed extraction, which ``.ci/run`` compares with every run.
   * - F3
     - A step error read at one instant moves with the phase of the residual ringing, and can pass only because the ringing crosses zero at the read.
     - The step bench also prints the largest error over the last 0.5 ns before the read, as a stretch row.
     - Covered: ``ota_step.error_max_pct`` (``ota_step_error_max``), 0.46 % at ss 125 C beside 0.30 % at the read; ``tests/test_settle.py`` checks it on ringing that crosses zero at the read and against the closed-form two-pole step. The integrator's settle bench prints the same figure, worse direction, as ``settle.envelope_pct`` (the stretch row ``settling_envelope``), and ``tests/test_settle_bench.py`` checks it on ringing that crosses zero at the read.
   * - G1
     - A dummy whose gate sits on the rail but whose diffusion is shared with the row is an extra device to LVS.
     - Dummies behind a break on a diffusion of their own.
     - Covered: LVS of the redrawn cell passes (25 devices, 9 ports) with every dummy on its own diffusion.
   * - G2
     - The benches as first written need about 95 minutes on two cores on the extracted integrator.
     - A budget in simulated time for every bench, the sign-off within 45 minutes on two cores.
     - Partly: the OTA step deck's hold was cut from 200 ns to 50 ns after the read when the RC extraction made it slower, with a check that the output has stopped moving. ``doc/benches.md`` (Time budget of the sign-off) has the budget table, with the measured one-core time of every run of a sign-off pinned to two cores and an estimate for each bench of issues 19 to 21, which do not fit as planned.
   * - G3
     - A clocked open-loop psrr transient walks off within one period of the supply tone.
     - The psrr bench holds the integrator in phase 2 with the clocks stopped.
     - Not covered yet: the psrr bench is a later issue.
   * - G4
     - Integrating the OTA's .noise density over the band alone misses the thermal noise that sampling folds in.
     - The thermal density over all frequencies, divided by OSR; the flicker part over the band.
     - Partly: the sizer's noise run integrates the sampled noise from 1 kHz to 100 GHz and divides by OSR; the integrator's noise bench is a later issue.
   * - G5
     - ngspice's trnoise does not repeat, so a check held to 10 % fails about one run in three.
     - trrandom or a numpy PWL with a fixed seed, and a cycle count from a stated false-fail rate.
     - Not covered yet: the transient-noise check is a later issue.
   * - G6
     - An ideal clock source gets a gate's charge back, so its average current hides the driver cost.
     - The supply bench prints the clock frequency times the rising-edge charge.
     - Covered: the supply bench (``benches/supply.sp``, ``lubeloop/supply.py``) meters the charge of every clock and bit source and prints ``input_ua``, the charge that phi1, phi1d, phi2, phi2d and d[30:0] deliver in the 1 ns after each rising edge, over the counted periods (the stretch row ``supply_inputs``, at the nine points in every sign-off). ``tests/test_supply.py`` checks the meter on the rising edges of a pulse into 100 fF through 1 kOhm, where the source's average current over whole periods reads near zero.

Findings from the integrator's first extraction, and the review after them
--------------------------------------------------------------------------

The integrator drawn around the redrawn OTA missed settling at every point and supply at eight of nine. Two studies of its schematic, changing one element at a time in copies of the sign-off decks, found seven causes (H1 to H7), and a review of the revised plan found six more cases between the parts (J1 to J6). The figures in the failing cases are those of the studies and the review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - failing case
     - fix
     - test or run, and status
   * - H1
     - The OTA was sized in its own step network, without the integrator's switches, CMFB and wiring. The real switches and CMFB take the time constant from 0.84 to 1.48 ns (0.058 % to 1.31 % at ss 125 C), and the extracted wiring added as capacitors takes the schematic to 5.21 % (6.29 % on the extraction). Scaling every OTA finger meets 0.5 % with that wiring only at 2.3 times, about 1 mA, because the OTA's own capacitance grows with it.
     - The integrator is sized as one circuit, on its schematic settle and supply benches with a parasitic model of its nets. The layout is drawn to at most 60 fF on the virtual ground and shared plate together and 30 fF on each output, a side, and the schematic target is 0.3 % at ss 125 C with that wiring.
     - Not covered yet. The integrator is not yet sized as one circuit (issue 29), and the wiring budget and the wiring model come with issues 27 and 28. The settling row runs at nine points on the extraction in every sign-off and misses (1.15 to 6.09 % in the sign-off run of doc/integrator.md, against 1.20 to 6.31 % for the first design).
   * - H2
     - The vg switch was sized to a 0.05 ns RC, 136 um of native device with 266 fF on the node when on. At two or three times its on-resistance the error falls from 1.31 to 0.92 %. A PMOS or a transmission gate there is worse (1.8 to 10.9 %), and vcmi at 0.8 V needs 15 % less native width.
     - The vg and vcmi widths are chosen where the simulated settle error is least, with both resistance and capacitance in the run, and vcmi keeps at least 40 mV of tail margin at every point.
     - Not covered yet: the vg and vcmi widths at the settle optimum, with the sizer's record at half and twice the width, are issue 27.
   * - H3
     - At ff 125 C the logic leaked about 120 uA, because pfet_01v8_lvt at L = 0.35 um has a threshold near zero there (0.4 to 0.6 uA/um off) and each gate leaks while its output is low (the clock inverter alone 31 uA while phi2d is high). At tt 27 C the same gates leak under 1 uA.
     - Logic gates use the kit's standard-threshold devices, sized for their edges, and leakage at ff 125 C is counted in the supply row. The device list of the specification stays for the OTA and every switch.
     - Covered: the gates are nfet_01v8 and pfet_01v8 at 0.15 um (``design/integrator.toml``); ``lubeloop/held.py`` holds the schematic's clocks in each phase at ff 125 C and takes the OTA (metered at its vdd pin) and the 10 uA reference off; 9.34 uA weighted against 10 uA (122.1 uA with the lvt gates); ``tests/test_held.py`` reruns the ff 125 C runs in CI, fails over 10 uA, and tests the judgement at 9.99 and 10.01 uA.
   * - H4
     - The gates toggled 1957 fF a period, 149 uA at ff 125 C, against 30 to 60 uA budgeted, because the reference switches were sized to a 0.15 ns window and the clock inverter drove 688 fF.
     - Gate switching has a budget of 60 uA at ff 125 C, and the reference switch widths and gate sizes are in the same search as the settle error.
     - Partly: the supply bench and its hand check (``tests/after_signoff/check_supply_hand.py``) run in every sign-off; the sizer's switching charge is 101.7 uA at ff 125 C, still over the 60 uA budget (a listed miss in ``tests/test_integrator_sizer.py``); the reference switch widths and gate sizes are not yet in the search with the settle error (issues 27 and 29).
   * - H5
     - The RC extraction of the first layout (about 26000 resistors, most on rails and rings) costs about 1.3 s of one core per clocked simulated ns. Settle and supply alone took the sign-off to 35 minutes on two cores, and the gain, range, noise, psrr and sndr benches as drafted would add about as much again, past the 45 minutes that a 60-minute CI leaves for the sign-off.
     - The cost is designed: small netlists from wide rail straps, held circuits at a coarse timestep, levels from initial conditions, noise from .noise, one clocked deck per point for the fit, and the OTA step bench out of the sign-off once the integrator has its own.
     - Partly: ``doc/benches.md`` keeps the budget table with the measured cost per simulated ns; the small netlist comes with the redraw (issue 28).
   * - H6
     - Every integrator bench started cmc and the outputs from the balance found at tt 27 C. At ff 125 C the settle bench then held the output common mode at 0.39 to 0.42 V against vcm 0.6 V, and the supply bench's common mode still moved 0.12 V over its counted periods, so a held bench measured the OTA at the wrong operating point.
     - Initial conditions come from each point's own balance, and every held bench fails when the output common mode is more than 20 mV from its balance at the read.
     - Covered: the first transient, settle and supply benches find the integrator's own balance inside each run (``lubeloop/balance.py``), and the settle bench prints the distance of the output common mode at the read from it as ``settle.cm_offset_mv``, which the binding row ``settling_cm_offset`` holds to 20 mV; ``tests/test_balanced_start.py`` runs the settle deck on the schematic at ff 125 C from tt 27 C's balance and the check fails it. A run from its own balance also misses the 20 mV (21 to 35 mV on the schematic, 22 to 47 mV on the extraction), because the vg switches' channel charge moves the common mode in the first phase 2; that case is a listed miss.
   * - H7
     - The rails and rings carry about 18400 of the 25700 extracted resistors. The settle deck at ss 125 C reads 6.31 % on the extraction as it is and 5.04 % with every rail piece merged into an ideal rail, and runs in 44 s instead of 71 s, so the rails' resistance costs 1.3 points of settling and a third of the run time.
     - Rails and rings are wide straps with few resistive pieces. The logic and the OTA have straps of their own, joined only at the ports, so the gates' switching current does not cross the OTA's source and tail connections.
     - Not covered yet: rails as wide straps and separate straps for the logic and the OTA are the redraw of issue 28.
   * - J1
     - The switched-capacitor CMFB settles where out_cm = vcm + cmc - cmb, and the OTA balances with cmc 40 to 54 mV under cmb. A start from a continuous common-mode loop that holds out_cm at vcm is then about 51 mV off, and a 20 mV check voids a correct run. Under the tail fault the balance is near 0.82 V, and from the good circuit's balance the settle bench prints nothing, so the fault cannot count.
     - The balance is the CMFB's own DC relation, cmc = cmb + (out_cm - vcm), computed inside each run from the netlist under test, so a faulted copy finds its own. The 20 mV check is made at the read of held benches.
     - Covered: the balance is the CMFB's own DC relation as a stand-in, solved from the netlist under test in each run; ``tests/test_balance.py`` holds it to 2 mV (cases at 1.9 and 2.1 mV) and every deck to the same balance lines; the tail fault's copy finds its own balance (0.68 V at ss 125 C on the schematic) and prints a settling figure (10.27 to 24.22 % on the extraction, with its balance at 0.654 to 0.686 V).
   * - J2
     - The switched gate nets (phi2db, the NAND2 and NOR2 outputs and the bit-inverter outputs) charged 701 fF of wiring a period on the first layout, 54 uA by themselves, and no layout target covered them.
     - The switched gate nets have a wiring target of their own, at most 200 fF charged a period (15 uA at ff 125 C), in the budget table, the floorplan's targets and the wiring model.
     - Not covered yet: the 200 fF wiring target of the switched gate nets comes with the floorplan of issue 28; the supply hand check reads that wiring from the extraction today.
   * - J3
     - pfet_01v8 at L = 0.15 um is weakest cold (48.6 uA at ss -40 C against 112.7 uA at ss 125 C for W = 2.03 um), so gates sized at ss 125 C are 2.3 times slower cold, and sized cold their held leakage doubles. A check per phase fails phase 2 (11.1 uA) where the time-weighted figure is 8.2 uA, and a held run that counts the 10 uA reference can never pass.
     - Gates are sized at the worst of the nine points, with nfet_01v8 and pfet_01v8 in the tables. Leakage is judged with the phases weighted by their time and the OTA and its reference taken off, against 10 uA. If the gates still leak more, the gating changes, not the budget.
     - Covered: nfet_01v8 and pfet_01v8 are in the gm/ID tables at every point, the gates are sized at the worst of the nine points, the leakage is judged with the phases weighted by time and the OTA and reference taken off, and the gating was changed (NAND2 and inverter for refn, no clock inverter) rather than the budget.
   * - J4
     - Switch widths and the OTA were to be chosen on the settle bench at ss 125 C only, but the worst point moves cold as the OTA gets faster and the gates slower. The one candidate of the studies that met 0.5 % at ss 125 C with all the wiring read 0.549 % at ss -40 C.
     - The width choice and the OTA's acceptance take the worse of ss 125 C and ss -40 C in both directions, and the accepted point's schematic settle runs at all nine points before the design files are regenerated.
     - Not covered yet: the width choice at the worse of ss 125 C and ss -40 C in both directions is issue 27; the settle bench already prints both directions at nine points.
   * - J5
     - Once the integrator sizer chooses widths from settle runs (about 8 s each, tens of runs), its unit test, which reruns the whole sizer, takes minutes of the 15 that CI leaves outside the sign-off (estimate).
     - The simulated search runs on request and writes each run to its record. The unit test checks the committed file against the record, and CI re-simulates only the chosen point and its half and twice widths.
     - Partly: the held runs are recorded by ``make integrator-held`` in ``design/integrator_held.txt`` and CI re-simulates only ff 125 C (``tests/test_held.py``); the simulated width search with its record is issue 27.
   * - J6
     - The vcmi switch is open in phase 2, so the settle error falls as it narrows and a rule of least settle error lands on the narrowest width. At one finger about 2.4 % of each sample is left unsettled when phi1 falls (arithmetic), an input-coefficient error that no bench before the fit sees.
     - The vcmi switch keeps a phase-1 floor: its plate is back within 0.5 % of its excursion when phi1 falls at the worst point. The settle optimum applies only above that floor, and the phase-1 residual is printed in the switch record.
     - Not covered yet: the vcmi switch's phase-1 floor is issue 27.
