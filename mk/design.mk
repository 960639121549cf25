# The build reads the committed design/ota.toml; these targets rerun the sweep and the sizing on request only.

.PHONY: gmid-table design

gmid-table:
	$(PYTHON) -m lubeloop.gmid

design:
	$(PYTHON) -m lubeloop.sizing_ota
