# ------------------------------------------------------------------------------
# Makefile    Set-up, typical benches and the test command
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/vglna.toml
SIM     := build/signoff/vglna.sim

.PHONY: all setup rf tran steps pins corners test clean

all: setup rf tran

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- one bench at typical, results table printed ----
rf tran steps pins:
	signoff sim $(CONFIG) $@ --corner tt
	@cat $(SIM).$@/spec/table.md

# ---- every bench at every corner of the configuration, outside CI ----
corners:
	signoff sim $(CONFIG) rf
	signoff sim $(CONFIG) tran

# ---- the test command ----
test:
	@echo "== signoff/pending"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
