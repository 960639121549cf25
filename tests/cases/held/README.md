Inputs of `tests/test_held.py`. `lvt_ff_125_phase1.txt` and `lvt_ff_125_phase2.txt` are the records that `python3 -m lubeloop.held` wrote for the first design's schematic (lvt gates) at ff 125 C. The netlists are small cases for the OTA meter (`integrator.spice` with one OTA, `no_ota.spice`, `two_otas.spice` and `ota_without_vdd.spice`, the last three refused) and resistive stand-ins of the integrator that ngspice solves with the stub kit under `kit/` (`resistive_shorted.spice` makes the operating point fail). `record_garbled.txt`, `record_columns.txt`, `record_nan.txt` and `report_garbled.txt` must fail.
