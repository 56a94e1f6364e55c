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

MODEL := lna/equations.py lna/centre.py lna/amplifier.py lna/parameters.py lna/law.py lna/model.py

build/sizing/report.txt: tables lna/sizing.py $(MODEL) $(wildcard cells/*.spice) benches/stage_op.sp benches/stage_ac.sp
	$(PYTHON) -m lna.sizing

tanks: build/bank/report.txt

build/bank/report.txt: lna/tank.py $(MODEL) lna/tank_law.json benches/model_blocks.sp benches/model_passives.sp $(BLOCKS:%=build/extracted/%.spice) | $(PYTHON)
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

# the amplifier at tt, trimmed, on the extraction of every block, as signed off
typical: $(BLOCKS:%=build/extracted/%.spice) | $(PYTHON)
	signoff sim signoff/lna.toml sparam noise --corner tt --samples 0 --out build/typical | grep -E '^(sparam|noise) tt:'

test: all touchstone pytest signoff

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# The trim's tank law, from the model on the extracted blocks at tt. The law is committed, so this
# runs only when asked for, after the blocks or the model change.
.PHONY: law
law: $(BLOCKS:%=build/extracted/%.spice) | $(PYTHON)
	$(PYTHON) -m lna.model law

# outside CI
crossings: | $(PYTHON)
	$(PYTHON) -m lna.crossings

resize: tables | $(PYTHON)
	$(PYTHON) -m lna.resize

plots: layout $(BLOCKS:%=build/extracted/%.spice) | $(PYTHON)
	$(PYTHON) -m lna.plots && $(PYTHON) -m lna.plots --table

# Touchstone views of the extracted amplifier, one per corner at its trimmed codes (CI)
.PHONY: touchstone linearity rfcmim rc

touchstone: | $(PYTHON)
	$(MAKE) --no-print-directory -j $(JOBS) $(CORNERS:%=build/touchstone/lna_%.s2p)

build/touchstone/lna_%.s2p: lna/views.py lna/bench.py lna/trim.py lna/tank.py lna/kit.py $(MODEL) lna/tank_law.json signoff/lna.toml \
		benches/fixture.spice benches/response.sp benches/sparam.sp cells/lna_dualband.spice cells/ind_q10.spice \
		$(BLOCKS:%=build/extracted/%.spice) | $(PYTHON)
	$(PYTHON) -m lna.views $*

# outside CI, at every corner on the extraction
linearity: | $(PYTHON)
	$(PYTHON) -m lna.linearity

rfcmim: | $(PYTHON)
	$(PYTHON) -m lna.views --rfcmim

# outside CI: the stage, banks and buffer extracted with wiring resistance, and the RF model on
# M1, M2 and M3, against the capacitance-only extraction at tt and ss_hot
rc: layout $(BLOCKS:%=build/extracted/%.spice) | $(PYTHON)
	$(PYTHON) -m lna.rc

# outside CI: every device's terminal voltages under a rising tone, extracted, at tt and ff_cold
.PHONY: ratings
ratings: $(BLOCKS:%=build/extracted/%.spice) | $(PYTHON)
	$(PYTHON) -m lna.ratings

clean:
	rm -rf build
