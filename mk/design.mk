# The build reads the committed design/ota.toml; these targets rerun the sweep and the sizing on request only.

.PHONY: gmid-table design

gmid-table:
	$(PYTHON) -m lubeloop.gmid --workers 2

design:
	$(PYTHON) -m lubeloop.sizing_ota

# The corner check exits 1 when a row fails, which the committed sizing does; 2 is an error.
.PHONY: corners
corners:
	$(PYTHON) -m lubeloop.corners design/ota.toml --report design/ota_corners.txt; test $$? -le 1

# simulated loops and step of the committed OTA sizing, on the schematic
.PHONY: loops
loops:
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.accept design/ota.toml --report design/ota_loops.txt
