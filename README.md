# lubeloop

lubeloop is a Python sizing tool for switched-capacitor delta-sigma modulators. It starts from a noise transfer function and ends with a laid-out, extracted and signed-off first switched-capacitor integrator on sky130 at 1.2 V. The first release proves it on one block, the first integrator of the third-order low-distortion modulator of "Delta-Sigma Modulator Topologies for High-Speed High-Resolution A/D Converters" (Hamoui and Martin), with a 5-bit quantizer, OSR 16 and a 64 MHz sampling clock.

Each step writes a file that the next step reads, so any step can be rerun alone and every intermediate result can be read. The chain goes from the NTF and its loop coefficients (sympy) to a behavioural loop (numpy), then to the integrator requirements, gm/ID tables swept in ngspice, the sizing, the xschem schematics and the klayout.db layout, and finally to the benches that the sign-off run simulates on the extracted netlists.

The chain starts with `lubeloop ntf`, which prints the notch, delta, the 1-norm and the overload bound of the FIR NTF, and the coefficients of the paper's proposed loop (Fig. 4) and traditional feedforward loop (Fig. 5), solved in sympy. For the design case:

```
lubeloop ntf --order 3 --osr 16 --bits 5
```

`doc/ntf.md` describes both loop models and how their coefficients compare with the paper's tables.

The behavioural loop (`lubeloop/loop.py`) runs either structure in numpy with 40 capacitor-mismatch runs as rows of one array, a 31-unit DAC with data-weighted averaging and a model of the first integrator (gain, saturation, settling, slewing, charge transfer and noise). `lubeloop loop` prints the worst SNDR of the design case at both test tones. `make requirements` derives from it what the first integrator must achieve (Cs/Ci, Cs from the noise row, and the DC gain, settling error, range and slew rate the loop needs) and writes `design/requirements.toml`, which the sizing reads. `make robustness` reruns the paper's comparison of the two structures under coefficient errors, and `make loop-benchmark` times the loop. `doc/loop.md` and `doc/robustness.md` give the results.

The devices are modelled by gm/ID tables of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt, and of the gates' nfet_01v8 and pfet_01v8, at every corner and temperature, swept in ngspice with body effect and noise (`make gmid-table`, `tables/README.md`). The corner check, `python3 -m lubeloop.corners design/ota.toml`, predicts from them every row the OTA must hold in the integrator at the nine points and names the reason of each failure (`doc/ota.md`).

The first cell we build is the OTA (cell `ota`), a fully differential folded cascode with a common-mode control port for the switched-capacitor common-mode feedback of the integrator. Its input-pair polarity is picked from the tables at all nine corner and temperature points (`make polarity`). The joint sizer, `python3 -m lubeloop.ota_sizer` (`make design`), searches the currents, lengths, current densities, bias headroom and output common mode together on the tables and accepts a point only on ngspice runs of the sized schematic with the kit's junctions and a parasitic model (`make accept`); `doc/ota.md` gives the search and its result. The build reads the committed `design/ota.toml` and never reruns the sizer.

The integrator (cell `integrator`) places the OTA in the 31-unit capacitive DAC of each side with its switches, gates and switched-capacitor common-mode feedback. `python3 -m lubeloop.integrator_sizer` (`make integrator-design`, checked by `make integrator-check`) sizes its capacitors, switches and gates from the requirements, the OTA's sizing and the tables and writes `design/integrator.toml`; `lubeloop.integrator_xschem` draws its schematics and symbols, and `lubeloop.layout.integrator_layout` its layout. Its logic gates use the kit's standard-threshold devices. `python3 -m lubeloop.held` (`make integrator-held`) holds the schematic's clocks in each phase at every point, meters the OTA at its vdd pin and writes the gates' leakage and the OTA's current to `design/integrator_held.txt`, and `python3 -m lubeloop.supply_count` (`make integrator-supply`) adds the sizer's switching charge into the supply count of `design/integrator_supply.txt`. Every integrator bench starts from the integrator's own balance, which it solves inside its run (`lubeloop/balance.py`). `doc/integrator.md` describes the cell, its sizing, its layout, its supply current and its first transient.

## Tools

| tool | used for |
|---|---|
| ngspice | gm/ID sweeps and every bench |
| Magic | extraction, full DRC rules and LEF |
| Netgen | LVS |
| KLayout, with its Python module `klayout.db` | layout generation and the KLayout DRC deck |
| xschem | schematics, symbols and schematic netlists |
| `signoff` | the sign-off command, which runs DRC, LVS, extraction, the benches and the fault entries |

The sky130A kit is read from `$PDK_ROOT` (default `/opt/pdk`). The Python packages numpy, sympy, klayout and pytest are installed from PyPI with the project. Note that xschem needs the folder `~/.xschem` to exist, otherwise it can exit without writing a netlist.

`signoff run signoff/integrator.toml` ends with a verdict line. Only a last line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means that everything that failed is listed on `signoff/pending`, so CI passes but the block is not signed off. `SIGNOFF FAIL` exits with status 1.

We do not use the `deltasigma` package in the tool. Version 0.2.2 does not import beside the numpy of our venv (`np.float` is gone), so our own sympy and numpy code does its job. The loop benchmark alone installs it in a venv of its own under `build/` with older numpy and scipy, to time its simulateDSM against our loop.

## Getting started

On a fresh machine with the tools above, this builds every netlist and layout from source, runs the unit tests and runs the whole sign-off:

```
bash .ci/run
```

The same job by hand, without the checks that `.ci/run` adds around it:

```
python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && mkdir -p ~/.xschem && make PYTHON=.venv/bin/python signoff
```

The unit tests alone:

```
python3 -m venv .venv && .venv/bin/pip install -e '.[test]' && .venv/bin/python -m pytest -q
```

Before the sign-off, `.ci/run` also checks that `design/requirements.toml` is what the loop gives (`make requirements-check`), and prints the robustness study and the loop benchmark. After the sign-off it checks that `design/ota_extracted.toml`, the committed summary of the OTA's extraction that the sizer's parasitic model is tested against, is what the run extracted (`make extraction-check`), and it compares the first transient of the extracted integrator with the charge of Cs and Ci (`tests/after_signoff/check_first_transient.py`, which the plain pytest run does not collect). It then runs the settle and supply checks against their second methods and compares the supply count with the schematic supply bench at ff 125 C and tt 27 C (`tests/after_signoff/check_supply_count.py`, within 5 %). `.ci/run` writes the sign-off output to `build/signoff.out` and prints `signoff/pending` after it. It fails when pytest runs no test, when a tool is missing from PATH, or when the last line of the sign-off is neither `SIGNOFF PASS` nor `SIGNOFF OPEN`. Sign-off runs on two cores by default (`JOBS=4 bash .ci/run` changes that).

## Locked limits

`signoff/integrator.limits.toml` is a copy of the locked specification and never changes. Every binding row must hold after extraction at tt, ss and ff, each at -40, 27 and 125 C. `signoff lock` compares the project's copy with the locked file, and `signoff run` repeats that comparison as its `lock` check. The locked pending list works the same way, so rows on `signoff/pending` can be dropped or narrowed and their reasons reworded, but the only new rows allowed are `tool:` rows.

## Repository

| folder | contains |
|---|---|
| `lubeloop/` | the Python package |
| `design/` | requirements and sizing written by the tool, committed with their generator |
| `tables/` | gm/ID tables, committed with their generator |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice decks and bench scripts |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `lef/`, `veriloga/` | hand-over views of the integrator |
| `doc/` | datasheet, design review table and notes |
| `tests/` | unit tests, with `cases/` for inputs we write, `fixtures/` for files taken from elsewhere and `faults/` for the fault patches |
| `mk/` | make fragments included by the `Makefile` |
| `.ci/run` | the CI job |
