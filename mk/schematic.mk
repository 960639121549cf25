# OTA schematic from the sizing, and its netlist from xschem

OTA_SIZING := $(firstword $(wildcard design/ota.toml) design/ota.placeholder.toml)
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

schematic:
	$(PYTHON) -m lubeloop.xschem $(OTA_SIZING)

xschem/ota.sch xschem/ota.sym &: $(OTA_SIZING) lubeloop/xschem.py lubeloop/ota.py
	$(PYTHON) -m lubeloop.xschem $(OTA_SIZING)

netlist: build/netlist/ota.spice

# xschem exits 0 even when a symbol is missing, so the netlist is checked against the sizing
build/netlist/ota.spice: xschem/ota.sch xschem/ota.sym xschem/xschemrc $(OTA_SIZING)
	mkdir -p $(HOME)/.xschem build/netlist
	rm -f $@
	xschem $(XSCHEM_FLAGS) -o build/netlist -N ota.spice xschem/ota.sch
	$(PYTHON) -m lubeloop.xschem --check $@ $(OTA_SIZING) || { rm -f $@; exit 1; }

# pictures of the schematic and the symbol for the docs; xschem draws SVG without a display
SVG_FLAGS := -q -x --rcfile xschem/xschemrc --tcl 'set dark_colorscheme 0; set undo_type memory'

.PHONY: schematic-svg
schematic-svg: doc/ota_sch.svg doc/ota_sym.svg

doc/ota_sch.svg: xschem/ota.sch xschem/ota.sym xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem $(SVG_FLAGS) --svg --plotfile $@ xschem/ota.sch

doc/ota_sym.svg: xschem/ota.sym xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem $(SVG_FLAGS) --svg --plotfile $@ xschem/ota.sym
