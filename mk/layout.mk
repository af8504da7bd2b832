# ==============================================================================
# layout.mk -- drawn layout of the OTA core
# ==============================================================================

LAYOUT_GDS     := build/gds/ota_core.gds
LAYOUT_TABLE   := build/gds/ota_core.fingers.csv
LAYOUT_NETLIST := build/layout/ota_core.spice
LAYOUT_PNG     := doc/ota_core_layout.png

.PHONY: layout layout-png

all: $(LAYOUT_NETLIST)

layout: $(LAYOUT_GDS) $(LAYOUT_NETLIST)

# ------------------------------------------------------------------------------
# GDS and finger table
# ------------------------------------------------------------------------------
$(LAYOUT_GDS) $(LAYOUT_TABLE) &: layout/ota_core.py netlist/ota_core.spice design/netlist.py
	$(PYTHON) layout/ota_core.py $(LAYOUT_GDS)

# ------------------------------------------------------------------------------
# Extracted netlist with the drawn SA and SB
# ------------------------------------------------------------------------------
$(LAYOUT_NETLIST): $(LAYOUT_GDS) $(LAYOUT_TABLE) layout/annotate.py
	$(PYTHON) layout/annotate.py $(LAYOUT_GDS) $(LAYOUT_TABLE) netlist/ota_core.spice $@

# The picture is committed, so it is rebuilt only on request.
layout-png: $(LAYOUT_GDS)
	klayout -zz -r layout/png.py -rd gds=$(LAYOUT_GDS) -rd png=$(LAYOUT_PNG)
