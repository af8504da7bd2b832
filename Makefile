# ==============================================================================
# Makefile -- build, tests and sign-off of Luzora
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/luzora.toml
CONFIGS := signoff/luzora.toml signoff/ota_core.toml
CORNER  ?= tt

.PHONY: all gmid sizes test check signoff sim system clean

all: gmid sar-cosim model build/gds/ota_core.gds

include mk/sar.mk
include mk/model.mk
include mk/calibration.mk
include mk/layout.mk
include mk/crossings.mk
include mk/logic.mk
include mk/plots.mk

# ------------------------------------------------------------------------------
# Design data
# ------------------------------------------------------------------------------
gmid: build/gmid/tt.npz

build/gmid/tt.npz: design/gmid.py
	$(PYTHON) design/gmid.py build

sizes: gmid
	$(PYTHON) design/size_core.py
	$(PYTHON) design/compensation.py

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test signoff

sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

system: all
	$(SIGNOFF) sim $(CONFIG) system --corner tt

clean:
	rm -rf build
