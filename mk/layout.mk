# ==============================================================================
# layout.mk -- drawn layout of the OTA core
# ==============================================================================

LAYOUT_GDS := build/gds/ota_core.gds
LAYOUT_PNG := doc/ota_core_layout.png

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/ota_core.py
	$(PYTHON) layout/ota_core.py $@

# The picture is committed, so it is rebuilt only on request.
layout-png: $(LAYOUT_GDS)
	klayout -zz -r layout/png.py -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG)
