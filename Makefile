PYTHON ?= python3
CORNERS := tt ss_hot ss_cold ff_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all tables sizing test pytest signoff clean

all: tables sizing

tables: $(CORNERS:%=build/gmid/%.npz)

build/gmid/%.npz: benches/gmid.sp lna/gmid.py lna/kit.py
	$(PYTHON) -m lna.gmid $*

sizing: build/sizing/report.txt

build/sizing/report.txt: tables lna/sizing.py lna/tank.py
	$(PYTHON) -m lna.sizing

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
