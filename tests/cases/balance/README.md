Balance records of the integrator benches. `schematic_ff125.txt` is the one that benches/settle.sp wrote on the schematic at ff 125 C (signoff sim, first design with lvt gates); the others are written for the tests of its reader: `inside.txt` misses out_cm = vcm + cmc - cmb by 1.9 mV and `past.txt` by 2.1 mV, `vcm.txt` balances at vcm, and `garbled.txt`, `no_vcm.txt` and `two_rows.txt` must fail.
