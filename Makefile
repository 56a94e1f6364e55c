SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHON_EXE ?= /opt/eda/bin/python3

CORNERS := tt ss_hot ss_cold ff_cold
BLOCKS := lna_bias lna_stage lna_bank_lo lna_bank_hi lna_buffer lna_decap
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all venv tables sizing tanks layout typical test pytest signoff crossings resize plots clean

all: tables sizing tanks layout typical

venv: $(PYTHON)

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: $(CORNERS:%=build/gmid/%.npz)

build/gmid/%.npz: benches/gmid.sp lna/gmid.py lna/kit.py | $(PYTHON)
	$(PYTHON) -m lna.gmid $*

sizing: build/sizing/report.txt

build/sizing/report.txt: tables lna/sizing.py $(wildcard cells/*.spice) benches/stage_op.sp benches/stage_ac.sp
	$(PYTHON) -m lna.sizing

tanks: build/bank/report.txt

build/bank/report.txt: lna/tank.py benches/drain_load.sp benches/bank_lo_ac.sp benches/bank_hi_ac.sp $(BLOCKS:%=build/extracted/%.spice) | $(PYTHON)
	mkdir -p build/bank
	$(PYTHON) -m lna.tank --extracted --fit > $@.tmp && mv $@.tmp $@
	cat $@

layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py layout/pcell.py | $(PYTHON)
	$(PYTHON) layout/$*.py

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/lna.toml $*

# the 5.2 GHz bank is drawn by the 2.4 GHz bank's script
build/gds/lna_bank_hi.gds: layout/lna_bank_lo.py

# the amplifier at tt, trimmed, on the schematic
typical: | $(PYTHON)
	$(PYTHON) -m lna.bench sparam --corner tt | grep -E '^(s21|s11|code)_'
	$(PYTHON) -m lna.bench noise --corner tt | grep -E '^nf_'

test: all pytest signoff

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# outside CI
crossings: | $(PYTHON)
	$(PYTHON) -m lna.crossings

resize: tables | $(PYTHON)
	$(PYTHON) -m lna.resize

plots: layout | $(PYTHON)
	$(PYTHON) -m lna.plots

clean:
	rm -rf build
