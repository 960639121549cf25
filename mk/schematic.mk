# schematics from the sizing files, and their netlists from xschem

OTA_SIZING := $(firstword $(wildcard design/ota.toml) design/ota.placeholder.toml)
INTEGRATOR_SIZING := $(firstword $(wildcard design/integrator.toml) design/integrator.placeholder.toml)
INTEGRATOR_CELLS := inverter nand2 nor2 clock_inverter dac_unit integrator
INTEGRATOR_VIEWS := $(foreach cell,$(INTEGRATOR_CELLS),xschem/$(cell).sch xschem/$(cell).sym)
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

schematic:
	$(PYTHON) -m lubeloop.xschem $(OTA_SIZING)
	$(PYTHON) -m lubeloop.integrator_xschem $(INTEGRATOR_SIZING)

xschem/ota.sch xschem/ota.sym &: $(OTA_SIZING) lubeloop/xschem.py lubeloop/ota.py
	$(PYTHON) -m lubeloop.xschem $(OTA_SIZING)

# the integrator and its cells, which place the OTA's symbol
$(INTEGRATOR_VIEWS) &: $(INTEGRATOR_SIZING) xschem/ota.sym lubeloop/integrator_xschem.py lubeloop/integrator.py lubeloop/integrator_sizing.py
	$(PYTHON) -m lubeloop.integrator_xschem $(INTEGRATOR_SIZING)

netlist: build/netlist/ota.spice build/netlist/integrator.spice

# xschem exits 0 even when a symbol is missing, so the netlist is checked against the sizing
build/netlist/ota.spice: xschem/ota.sch xschem/ota.sym xschem/xschemrc $(OTA_SIZING)
	mkdir -p $(HOME)/.xschem build/netlist
	rm -f $@
	xschem $(XSCHEM_FLAGS) -o build/netlist -N ota.spice xschem/ota.sch
	$(PYTHON) -m lubeloop.xschem --check $@ $(OTA_SIZING) || { rm -f $@; exit 1; }

# the OTA's subcircuit in this netlist is checked against the sizing that the integrator's sizing names
build/netlist/integrator.spice: $(INTEGRATOR_VIEWS) xschem/ota.sch xschem/ota.sym xschem/xschemrc $(INTEGRATOR_SIZING) $(OTA_SIZING)
	mkdir -p $(HOME)/.xschem build/netlist
	rm -f $@
	xschem $(XSCHEM_FLAGS) -o build/netlist -N integrator.spice xschem/integrator.sch
	$(PYTHON) -m lubeloop.integrator_xschem --check $@ $(INTEGRATOR_SIZING) || { rm -f $@; exit 1; }

# pictures of the schematic and the symbol for the docs; xschem draws SVG without a display
SVG_FLAGS := -q -x --rcfile xschem/xschemrc --tcl 'set dark_colorscheme 0; set undo_type memory'

.PHONY: schematic-svg
schematic-svg: doc/ota_sch.svg doc/ota_sym.svg doc/integrator_sch.svg doc/integrator_sym.svg

doc/ota_sch.svg: xschem/ota.sch xschem/ota.sym xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem $(SVG_FLAGS) --svg --plotfile $@ xschem/ota.sch

doc/ota_sym.svg: xschem/ota.sym xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem $(SVG_FLAGS) --svg --plotfile $@ xschem/ota.sym

doc/integrator_sch.svg: $(INTEGRATOR_VIEWS) xschem/ota.sym xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem $(SVG_FLAGS) --svg --plotfile $@ xschem/integrator.sch

doc/integrator_sym.svg: xschem/integrator.sym xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem $(SVG_FLAGS) --svg --plotfile $@ xschem/integrator.sym
