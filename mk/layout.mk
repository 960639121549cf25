OTA_SIZING ?= $(firstword $(wildcard design/ota.toml) design/ota.placeholder.toml)
LAYOUT_SOURCES := $(filter-out lubeloop/layout/picture.py,$(wildcard lubeloop/layout/*.py)) lubeloop/ota.py

INTEGRATOR_SIZING ?= $(firstword $(wildcard design/integrator.toml) design/integrator.placeholder.toml)

layout: build/gds/ota.gds build/gds/integrator.gds

build/gds/ota.gds: $(OTA_SIZING) $(LAYOUT_SOURCES)
	$(PYTHON) -m lubeloop.layout.ota_layout --sizing $(OTA_SIZING) --out $@

# the integrator's GDS holds its own copy of the ota cell, drawn from the sizing it names
build/gds/integrator.gds: $(INTEGRATOR_SIZING) $(OTA_SIZING) $(LAYOUT_SOURCES) lubeloop/integrator.py lubeloop/integrator_sizing.py
	$(PYTHON) -m lubeloop.layout.integrator_layout --sizing $(INTEGRATOR_SIZING) --out $@

.PHONY: layout-picture
layout-picture: doc/ota_layout.png doc/integrator_layout.png

doc/integrator_layout.png: build/gds/integrator.gds lubeloop/layout/picture.py lubeloop/layout/tech.py
	$(PYTHON) -m lubeloop.layout.picture $< --out $@ --width 1800 --height 460

doc/ota_layout.png: build/gds/ota.gds lubeloop/layout/picture.py lubeloop/layout/tech.py
	$(PYTHON) -m lubeloop.layout.picture $< --out $@ --width 1600 --height 440

# Magic's extraction of the ota in the last sign-off run, against the committed summary of it
EXTRACTED := build/signoff/integrator/netlists/ota.spice
.PHONY: extraction-summary extraction-check

extraction-summary:
	$(PYTHON) -m lubeloop.extraction $(EXTRACTED) --schematic build/netlist/ota.spice --write design/ota_extracted.toml

extraction-check:
	$(PYTHON) -m lubeloop.extraction $(EXTRACTED) --schematic build/netlist/ota.spice --check design/ota_extracted.toml
