# Robustness of the two loops to coefficient errors

Section VI of "Delta-Sigma Modulator Topologies for High-Speed High-Resolution A/D Converters" (Hamoui and Martin) compares how much coefficient error the proposed loop (Fig. 4) and the traditional feedforward loop (Fig. 5) take before they go unstable. We rerun that comparison with our own loop models and print it. It gates nothing, because the paper's block diagrams had to be rebuilt from its text (doc/ntf.md) and its stability criterion is read off its figures.

The figures below come from

```
make robustness        # OMP_NUM_THREADS=1 python3 -m lubeloop.robustness
```

run on the 8-core work machine with the committed code (one core, 4 min 34 s). CI runs the same command and prints its output next to the requirements check.

## Set-up

Both cases are the paper's: L = 4 with a 6-bit quantizer at OSR 8 and -2.5 dBFS, and L = 5 with a 6-bit quantizer at OSR 8 and -6 dBFS. Both inputs lie inside the overload bound of Section V. The coefficients are those of `lubeloop.topology`, and every integrator output is scaled to peak at half the input amplitude in the error-free loop, so both structures run at comparable integrator levels.

Each of the 100 runs draws one uniform error within plus or minus e_max for every path of the loop, including the resonator and the paths into the quantizer, and one for the input capacitor that samples u and carries the DAC, as in an SC first stage. The DAC is otherwise ideal, as in the paper. Every integrator has the paper's tanh curve with a largest gain A and a saturation of 1.2 times the input peak, with the finite-gain charge balance of Ki and Temes. The tone sits just below fB, coherent in a 2^14-point Hann-windowed record (the design case uses 2^16). The seed is fixed, and every e_max uses the same normalized draws, so a larger e_max scales the same errors up.

A run counts as collapsed when its SNDR falls more than 10 dB below the error-free run at the same gain. The tables also count runs whose quantizer overloaded at least once and runs with an integrator beyond twice its scaled peak. Those two are stricter than the paper's reading of its figures: at L = 4 and e_max = 2 % several runs overload on a handful of samples and still reach 97 dB.

## Stable range

The largest e_max of the grid (0, 0.1, 0.2, 0.3, 0.5, 0.75, 1, 1.5, 2 and 3 %) up to which no run collapsed. In parentheses is the range in which no run overloaded or left the bound.

| case | structure | A infinite | A 60 dB | A 55 dB | A 50 dB | paper |
|---|---|---|---|---|---|---|
| L = 4, OSR 8, -2.5 dBFS | proposed | 1 % (0.75 %) | 1 % (1 %) | 1.5 % (1 %) | 1.5 % (1 %) | 2 % |
| L = 4, OSR 8, -2.5 dBFS | traditional | 0.75 % (0.5 %) | 0.75 % (0.5 %) | 0.75 % (0.75 %) | 1 % (0.75 %) | 0.75 % |
| L = 5, OSR 8, -6 dBFS | proposed | 0.3 % (0.3 %) | 0.75 % (0.5 %) | 0.75 % (0.5 %) | 1 % (1 %) | 0.5 % |
| L = 5, OSR 8, -6 dBFS | traditional | 0.3 % (0.2 %) | 0.3 % (0.1 %) | 0.2 % (0.2 %) | 0.3 % (0.2 %) | 0.2 % |

The traditional loop matches the paper at both orders (0.75 % and 0.2 to 0.3 %). The proposed loop is the more robust one at every finite gain, by a factor of 1.3 to 3.3, but it does not reach the paper's 2 % at L = 4, and at L = 5 with infinite gain it is no better than the traditional loop (0.3 % for both). In both structures a finite opamp gain widens the range, because the leak of each integrator damps the loop. Which gain the paper's stated ranges refer to is not said in its text.

We have no way to tell from the text copy whether the gap at L = 4 comes from our rebuilt Fig. 4 or from a different reading of "stable". The coefficient tables of the rebuilt loops equal the paper's for every order they list except the proposed L = 6 row (doc/ntf.md), so the loop transfer functions are right, but the distribution of the errors over the paths depends on how the figure draws each capacitor, and that is not in the text.

## Worst SNDR at L = 4, proposed

The tables of all four structures and cases are printed by the command. This one shows the pattern: the worst SNDR stays near 96 dB until the first run collapses, and then drops to tens of dB.

| e_max % | A infinite | A 60 dB | A 55 dB | A 50 dB |
|---|---|---|---|---|
| 0 | 97.6 dB | 97.1 dB | 97.7 dB | 97.7 dB |
| 0.5 | 96.7 dB | 96.6 dB | 96.6 dB | 96.1 dB |
| 1 | 96.7 dB | 96.8 dB | 96.6 dB | 96.2 dB |
| 1.5 | 70.5 dB, 1 run collapsed | 17.1 dB, 1 collapsed | 96.6 dB | 96.4 dB |
| 2 | 53.4 dB, 3 collapsed | 43.1 dB, 3 collapsed | 11.5 dB, 2 collapsed | 9.8 dB, 1 collapsed |
| 3 | 39.2 dB, 7 collapsed | 42.8 dB, 7 collapsed | 41.9 dB, 6 collapsed | 10.0 dB, 5 collapsed |
