# ==============================================================================
# Makefile -- build, tests and sign-off of Luzora
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/luzora.toml
CORNER  ?= tt

.PHONY: all gmid sizes test check signoff sim system clean

all: gmid sar-cosim

include mk/sar.mk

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
	$(SIGNOFF) run $(CONFIG)

check: test signoff

sim: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

system: all
	$(SIGNOFF) sim $(CONFIG) system --corner tt

clean:
	rm -rf build
