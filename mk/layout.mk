OTA_SIZING ?= $(firstword $(wildcard design/ota.toml) design/ota.placeholder.toml)
LAYOUT_SOURCES := $(wildcard lubeloop/layout/*.py) lubeloop/ota.py

layout: build/gds/ota.gds

build/gds/ota.gds: $(OTA_SIZING) $(LAYOUT_SOURCES)
	$(PYTHON) -m lubeloop.layout.ota_layout --sizing $(OTA_SIZING) --out $@
