# NTF and loop coefficients

The modulator uses the FIR noise transfer function of "Delta-Sigma Modulator Topologies for High-Speed High-Resolution A/D Converters" (Hamoui and Martin, Section II, equation 1):

NTF(z) = (1 - z^-1)^(L-2) (1 - delta z^-1 + z^-2), with delta = 2 cos(2 pi f0/fs)

The pair of complex zeros sits at f0 = sqrt((2L-3)/(2L-1)) fB, which minimises the in-band noise for white quantization noise. `lubeloop/ntf.py` builds the NTF in sympy, takes its 1-norm from the impulse response and evaluates the quantizer-overload bound of Section V (equation 6). `lubeloop/topology.py` holds linear models of the two loops of Section IV and solves each for the coefficients that make its NTF equal the target.

`lubeloop ntf --order 3 --osr 16 --bits 5` prints the design case:

| quantity | value |
|---|---|
| notch f0 | sqrt(3/5) fB = 1.549 MHz at fs = 64 MHz |
| delta | 1.976913 |
| 1-norm | 7.953825, equal to (2 + delta) 2^(L-2) |
| overload bound | 0.807941 of Vref (-1.852 dBFS) |
| input at -2.5 dBFS | 0.749894 of Vref, inside the bound |
| proposed loop (Fig. 4) | a3 = delta + 1 = 2.97691, g = 2 - delta = 0.0230873 |
| traditional loop (Fig. 5) | b1 = 0.931271, b2 = 2.90818, b3 = 2.97691, g = 0.0230873 |

The command exits with status 2 and prints nothing on stdout for an order below the structure's least order (3 for Fig. 4, 2 for Fig. 5), a non-integer order, fewer than 1 bit, or an OSR, fs or input level that is not a positive finite number. `--structure traditional` prints the Fig. 5 loop alone, which is needed for L = 2.

## The two loops

The text copy of the paper has only the captions and the tables of Fig. 4 and Fig. 5, so the block diagrams were rebuilt from Sections II to IV and checked against both tables. The integrators are numbered as in the paper. H_L takes the error u - v, H_1 drives the quantizer, and u is added at the quantizer input, so the STF is exactly 1 and the loop filter sees only -NTF times the quantization noise (equation 5). This numbering is the one under which Section III's remark holds, that distortion at the output of H_L reaches the modulator output shaped by 1 - z^-1.

Every integrator is 1/(1 - z^-1) behind a unit delay. The resonator of the complex zeros is a feedback of -g from the output of H_1 into the input of H_2, without a delay. Solving the identity gives g = 2 - delta (0.0231 in the design case) in both loops.

| loop | paths into the quantizer | other paths |
|---|---|---|
| proposed (Fig. 4) | H_1 only | a_k from the output of H_k into H_1, k = 3 to L, without a delay, plus a delayed path a3' z^-1 from H_3 |
| traditional (Fig. 5) | b_k from every H_k | none |

The delayed a3 path is always in the model. The identity sets it to 0 at L = 3 and 5 and to 2 at L = 4 and 6, which matches the note under Fig. 4 that a3 has two parallel paths at those orders.

In the design case the first integrator is H_3. Its output is -z^-1 (1 - delta z^-1 + z^-2) Q(z), so with a unit input coefficient it peaks at (2 + delta) LSB/2 at most, the bound that the requirements step uses.

## Comparison with the paper's tables

`tests/test_topology.py` compares the solved coefficients with both tables, typed into `tests/fixtures/hamoui_martin_tables.toml`, by exact sympy equality. It also substitutes the solved coefficients back into each model and checks that the NTF equals the target and the STF equals 1 at every order the tables list.

Fig. 5 agrees in every entry for L = 2 to 5. Fig. 4 agrees in every entry for L = 3 to 5 and in a3 and a6 at L = 6. At L = 6 the paper lists a4 = 9 and a5 = 11, while our model gives a4 = 11 and a5 = 9. Our pair realises the NTF, and the paper's pair does not in this model. A throwaway search (not kept) over every placement of the chain delays, the resonator delay and the path delays, with every a_k running from H_k into H_1, found no variant that gives 9 and 11 with a3 and a6 unchanged. A second one, which also moved the ends of the a4 and a5 paths, found the paper's pair only where those paths break the rule of the other rows, for example a4 from H_5 and a5 from H_4, or both into H_2. We take the L = 6 row as a transposition in the paper. The comparison test for that row is kept as an expected failure, and the tool uses the coefficients that realise the NTF.

The model's identity also gives some coefficients in closed form, which shows where the paper's row departs. With w = 1 - z^-1 and g = 2 - delta, the NTF of the Fig. 4 model is the target NTF divided by the polynomial on the left below, so the two are equal exactly when

w^(L-2) (1 - delta z^-1 + z^-2) + z^-L + (sum over k = 3 to L of a_k z^-(L-k+1) w^(k-2)) + a3' z^-(L-1) w = 1

Matching the powers of z^-1 from the high-frequency end gives a_L = delta + L - 2 and then a_(L-1) = (L-2)(L-1)/2 - 1, which is 2, 5, 9 and 14 at L = 4 to 7 (at L = 4 it is the undelayed part of a3). Matching the powers of w from the DC end gives a3 + a3' = L for L of 4 or more, and then a4 = (L-2) a3 + (L-1) a3' - L(L-1)/2 for L of 5 or more. The code names a3' `a3_delayed`. `tests/test_topology.py` checks the forms of a_(L-1) and a3 + a3' against the solved coefficients at L = 4 to 7, and that of a4 at L = 5 to 7.

The paper's L = 6 row meets a3 + a3' = 6, since its a3 is 4 + 2 z^-1 as ours is. It breaks the other two. Its a5 = 11 is not (4)(5)/2 - 1 = 9, and its a4 = 9 is not 4 (4) + 5 (2) - 15 = 11. A test checks both, and the expected failure of the table test gives this as its reason.

## Notch check

The notch formula is checked against a numerical search. `lubeloop.ntf.best_notch` minimises the integral of abs(NTF)^2 over the band by golden-section search, and `best_notch(4, 16)` finds f0 = 0.8449 fB against sqrt(5/7) = 0.8452 and the paper's 0.845. With that notch `notch_gain_db(4, 16, ...)` gives 10.89 dB less in-band noise than four zeros at DC, which the paper quotes as 11 dB. It is just above the 20 log(L - 0.5) = 10.88 dB that Section II gives as the least gain. The integral itself is checked against the hand value (2 pi)^4 fB^5/5 for two zeros at DC at OSR 64.

## Fault

`tests/faults/a3_delta.patch` writes a3 of the proposed loop as delta alone. It is the `a3_delta` fault of `signoff/integrator.toml`, which runs the NTF identity test and expects it to fail at Fig. 4.
