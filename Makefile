PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: all design schematic netlist layout test signoff clean

all: netlist layout schematic-svg

include $(wildcard mk/*.mk)

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/integrator.toml

clean:
	rm -rf build
