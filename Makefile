# ------------------------------------------------------------------------------
# Makefile    Set-up, typical benches and the test command
# ------------------------------------------------------------------------------
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/vglna.toml
SIM     := build/signoff/vglna.sim

.PHONY: all setup layout rf tran steps pins corners crossings mismatch-ss test clean

all: setup rf tran

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- drawn core: build/gds/vglna_core.gds and doc/vglna_core.png ----
layout:
	$(KLAYOUT_PYTHON) layout/vglna_core.py

# ---- one bench at typical, results table printed ----
rf tran steps pins:
	signoff sim $(CONFIG) $@ --corner tt
	@cat $(SIM).$@/spec/table.md

# ---- every bench at every corner of the configuration, outside CI ----
corners:
	signoff sim $(CONFIG) rf
	signoff sim $(CONFIG) tran

# ---- crossings of process, passives, supply and temperature, outside CI ----
CROSSINGS := ss_rclow,ff_rchigh,ff_lowv_hot,ss_highv_cold
crossings:
	@status=0; \
	signoff sim benches/crossings.toml rf --corner $(CROSSINGS) || status=1; \
	cat build/signoff/crossings.sim.rf/spec/table.md; \
	signoff sim benches/crossings.toml tran --corner $(CROSSINGS) || status=1; \
	cat build/signoff/crossings.sim.tran/spec/table.md; \
	exit $$status

# ---- mismatch steps at the slow hot corner, outside CI ----
mismatch-ss:
	signoff sim $(CONFIG) steps --corner ss_hot --samples 30
	@cat $(SIM).steps/spec/table.md

# ---- the test command ----
test: layout
	@echo "== signoff/pending"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests
	@status=0; \
	signoff run signoff/vglna_core.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

clean:
	rm -rf build
