# Behavioural loop and integrator requirements

`lubeloop/loop.py` simulates the modulator of the design case in numpy, and `lubeloop/requirements.py` turns its results into `design/requirements.toml`, the targets of the OTA and switch sizing. The loop is the paper's Fig. 4 (or Fig. 5) built from the signal-flow model in `lubeloop.topology`: the paths, their delays and their coefficients are read from the solved model, never typed in. Signals are in units of Vref, the full-scale differential peak of 0.6 V, so the 32 quantizer levels run from -1 to +1 in steps of one LSB (2/31, 38.7 mV).

## How a run works

Every run of a set is a row of one numpy array, so one time step of all 40 mismatch runs (or of thousands of rows in a sweep) is one vector operation per path. Each step updates the integrators in an order where an undelayed path is computed before it is used (H_3, H_1, H_2 in the design case), then quantizes u + x_1 and picks the DAC units for the next phase 2.

Each integrator output is scaled so that its peak in the ideal loop is half the input peak, 0.225 V for the -2.5 dBFS input. The scaling run uses both design tones. The first integrator (H_3, the one that takes u - v) comes out with Cs/Ci = 2.991, because at unit gain it only carries shaped quantization noise and peaks at 75.2 mV, under the hand bound (2 + delta) LSB/2 = 77.0 mV.

The first integrator has its own model:

| effect | model |
|---|---|
| DC gain and output saturation | charge balance of Ki and Temes with -v/A at the virtual ground; with a finite vsat the opamp follows v = vsat tanh(A e / vsat), solved per step by six Newton steps whose residual is checked |
| settling and slewing | the step to the static value is left short by the settling error, or slews first when it is larger than slew/ln(1/settling) |
| input charge transfer | the sampled input becomes u + k2 u^2 + k3 u^3 |
| noise | white Gaussian noise at the input with the given in-band rms |
| DAC | 31 units, each with its own error, selected by data-weighted averaging (the pointer moves on by the code every cycle) |

Any other path into the first integrator adds its charge to the drive and its capacitor to the feedback factor of the finite-gain model. The design case has none, but in the traditional loop at L = 2 the resonator feedback -g from H_1 enters H_2, which is the first integrator there.

The other integrators are ideal, or paper-style with the same tanh curve. Capacitor errors are either Gaussian, with the kit's MIM matching (sw_mm_cmim over the side of the unit with the kit's width offset, read from the model files under `$PDK_ROOT`), or uniform within plus or minus e_max for the robustness study. Ci of the first integrator gets the Gaussian error of its 10.4 units. Every draw comes from a fixed seed, and each run is bounded by its sample count (512 warm-up samples and a 2^16 record).

A run is not clean when its quantizer input goes past the last level by more than half an LSB, when an integrator leaves twice its scaled peak, when the tanh solve misses, or when its SNDR is not finite. `Result` counts each of these per run, `Result.require_clean` (which the scaling run calls) names in its error the ones that failed, and the worst-of-runs pick (`loop.worst`) reports a run that is not clean as the worst, with no SNDR, instead of a number.

The SNDR is taken from a periodic Hann window over the 2^16-point record. The tone takes its own bin and one on each side, and the band runs from bin 2 (DC leaks into bins 0 and 1) to fs/(2 OSR). The noise is the sum of the other bins in band. Taking it as the in-band total less the carrier would lose everything below about 150 dB to rounding. The design tones are the odd bins nearest 1.95 MHz and 0.39 MHz (1.9502 MHz and 0.3896 MHz), so that both are coherent and the harmonics of the low tone up to the fifth fall in band.

## Checks against a second method

| figure | second method | result |
|---|---|---|
| NTF of the loop | the FIR taps of (1 - z^-1)^(L-2) (1 - delta z^-1 + z^-2) against a least-squares fit of v - u on the delayed quantizer error, three taps past the order | within 1e-6 for both structures at every order up to 7 (2^12 record) |
| ideal-loop SNDR | LSB^2/12 times the in-band integral of abs(NTF)^2, by hand | 100.0 dB by hand, 100.4 and 100.2 dB simulated at the two tones |
| the same | deltasigma's simulateDSM on the same NTF (`make loop-benchmark`) | 100.38 dB, as ours |
| injected noise | 0.318 Vrms over 60 uVrms by hand, 74.5 dB | within 0.5 dB in `tests/test_loop.py` |
| input charge transfer | HD3 of a cubic k3 by hand, k3 A^2/4 | within 1 dB |
| finite gain | the charge balance worked by hand for one step | exact |
| Fig. 6 of the paper | above 14 bits at A = 150 with e_max of 0 and 2 % | 98.5 and 98.1 dB worst of 100 runs (2^14 record) |

## Requirements

`make requirements` (`python3 -m lubeloop.requirements`) writes `design/requirements.toml` and prints each derived figure beside the limit of the specification, which it reads from `signoff/integrator.limits.toml`. `make requirements-check`, which CI runs, recomputes the file and fails when it differs from the committed one. The run on the work machine took 4 min 24 s on one core.

Cs comes first, from the noise row. The in-band noise is kT/C of both phases, 4kT/(Cs OSR), plus the OTA noise of design review R3, 2kT gamma NF beta/(C_Leff OSR), plus a flicker allowance of 10 uVrms, all at 125 C and at the kit's low MIM corner. beta and C_Leff follow from Cs, Cs/Ci, 0.15 pF of OTA input capacitance at the virtual ground and 0.31 pF of output load (0.15 pF outside, Cc, the OTA's own output devices and wiring). gamma 0.73 and NF 3 are the plan's until the sizer measures them. The unit is the least square MIM plate on a 5 nm grid that keeps the total 10 % under the limit.

The loop then sweeps each figure of the first integrator with the injected noise at its limit (60 uVrms) and the other figures at their limits, 40 Gaussian mismatch runs at both tones in every grid point, and keeps the easiest grid value at which the worst SNDR still meets 73 dB (the 70 dB limit plus 3 dB). A value is kept only if every harder value on the grid meets it too.

| figure | the loop needs | limit |
|---|---|---|
| Cs/Ci | 2.991 | within 5 % of 2.98 |
| Cs per side | 0.742 pF, 31 units of 23.9 fF (3.31 um), unit sigma 0.136 % | noise 54.5 uVrms against 60 less 10 % |
| DC gain | 12 dB | 45 dB |
| settling error | 39 % | 0.5 % |
| linear range | 0.35 Vpp | 0.6 Vpp |
| slew rate | 63 V/us | no row |
| SNDR with every figure at its limit | 74.2 dB | 70 dB |

The linear range is the widest differential output interval around zero over which the incremental open-loop gain stays within 3 dB of its value at zero output.

The loop itself asks little of the first integrator's gain and settling, because in this topology the integrators carry only shaped quantization noise and a linear error of H_3 only moves the NTF's zeros a little. The noise row sets the SNDR, which sits 4.2 dB above its limit with the noise at its limit. The limits of DC gain, settling and range are therefore set by the circuit, not the loop, and the margin between the two columns is what the sizer can spend. The slew rate is the one figure of the table that the loop sets by itself.

## Benchmark

`make loop-benchmark` runs `benches/loop_benchmark.py`. It times the design case with 40 mismatch runs at once and with a single run, in the same process, and deltasigma's simulateDSM on the same NTF and tone. deltasigma 0.2.2 does not import beside the numpy of our venv, so the make target installs it in a venv of its own with numpy < 2, scipy < 1.12 and matplotlib < 3.8, and the child half of the script puts back five names that numpy and Python have since removed (np.float, np.int, np.complex, fractions.gcd and collections.Iterable). When that install fails the script says so and times our loop alone.

From the clean-clone CI run of commit 6b2d48d on the 8-core work machine (`.ci/run`, the benchmark after the requirements check and the robustness study had finished):

| loop | seconds for 66048 steps | samples per second |
|---|---|---|
| ours, 40 runs at once | 2.87 | 922 000 |
| ours, one run | 2.68 | 24 700 |
| deltasigma 0.2.2 simulateDSM, its plain Python backend (its CBLAS and SciPy BLAS backends did not build) | 2.03 | 32 600 |

One step of 40 runs costs about what one step of a single run does, so the mismatch runs come almost free. For a single run deltasigma's loop is about 1.6 times faster than ours (2.59 against 1.64 s in a run of `benches/loop_benchmark.py` on the work machine, which prints the ratio on its last line), because ours spends its time in the per-step numpy calls that the rows share.
