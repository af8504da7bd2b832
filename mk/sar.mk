# ==============================================================================
# sar.mk -- d_cosim library of the calibration SAR
# ==============================================================================

VLNGGEN       ?= /usr/local/share/ngspice/scripts/vlnggen
SAR_BUILD     := build/sar
SAR_SOURCES   := rtl/sar_cosim.sv rtl/sar.sv
SAR_LIBRARY   := $(SAR_BUILD)/sar_cosim.so

.PHONY: sar-cosim sar-lint

sar-cosim: $(SAR_LIBRARY)

# vlnggen names the library after the first argument ending in .v, so the top
# is linked under that name (Verilator reads every file as SystemVerilog). The
# default Verilator flags are kept because gcc 12.2 miscompiles -march=native
# on some hosts.
$(SAR_LIBRARY): $(SAR_SOURCES)
	rm -rf $(SAR_BUILD)
	mkdir -p $(SAR_BUILD)
	ln -s $(CURDIR)/rtl/sar_cosim.sv $(SAR_BUILD)/sar_cosim.v
	cd $(SAR_BUILD) && ngspice -b $(VLNGGEN) -- --top-module sar_cosim -Wall \
	    sar_cosim.v $(CURDIR)/rtl/sar.sv > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(SAR_BUILD)/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

sar-lint:
	verilator --lint-only -Wall rtl/sar.sv
	verilator --lint-only -Wall --top-module sar_cosim $(SAR_SOURCES)
