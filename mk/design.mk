# The build reads the committed design/ota.toml; these targets rerun the sweep and the sizing on request only.

.PHONY: gmid-table design polarity corners corners-check accept integrator-design integrator-check
.PHONY: integrator-held integrator-held-check integrator-supply integrator-supply-check

gmid-table:
	$(PYTHON) -m lubeloop.gmid --workers 2

# polarity of the input pair from the tables, then the joint sizer, which closes on ngspice runs
# (about 20 minutes with 7 workers; SIZER_WORKERS sets how many ngspice runs go at once)
SIZER_WORKERS ?= 2
polarity:
	$(PYTHON) -m lubeloop.polarity

design: polarity
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.ota_sizer --workers $(SIZER_WORKERS)
	$(MAKE) accept corners

# The corner check exits 1 when a row fails; 2 is an error.
corners:
	$(PYTHON) -m lubeloop.corners design/ota.toml --report design/ota_corners.txt; test $$? -le 1

# reruns the corner check and fails when design/ota_corners.txt is not what it gives
corners-check:
	$(PYTHON) -m lubeloop.corners design/ota.toml --check design/ota_corners.txt

# the sizer's acceptance runs of the committed sizing, on the schematic with the parasitic model
accept:
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.accept design/ota.toml --workers $(SIZER_WORKERS) --report design/ota_accept.txt

# integrator capacitors, switches and gates from the requirements, design/ota.toml and the tables
integrator-design:
	$(PYTHON) -m lubeloop.integrator_sizer

# reruns the integrator sizer and fails when design/integrator.toml or its report differs
integrator-check:
	$(PYTHON) -m lubeloop.integrator_sizer --check

# held-clock operating points of the integrator's netlist, both phases at the nine points (18 ops,
# about a minute on 2 workers); exit 1 is the leakage at ff 125 C over its limit, 2 an error
integrator-held: build/netlist/integrator.spice
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.held --workers $(SIZER_WORKERS); test $$? -le 1

# reruns ff 125 C and tt 27 C and fails when design/integrator_held.txt differs or the leakage is over
integrator-held-check: build/netlist/integrator.spice
	OMP_NUM_THREADS=1 $(PYTHON) -m lubeloop.held --check --workers $(SIZER_WORKERS)

# supply count per point from design/integrator_held.txt and the sizing's switching current
integrator-supply:
	$(PYTHON) -m lubeloop.supply_count

integrator-supply-check:
	$(PYTHON) -m lubeloop.supply_count --check
