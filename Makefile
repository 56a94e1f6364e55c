PYTHON ?= python3
CORNERS := tt ss_hot ss_cold ff_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all tables sizing tanks test pytest signoff clean

all: tables sizing tanks

tables: $(CORNERS:%=build/gmid/%.npz)

build/gmid/%.npz: benches/gmid.sp lna/gmid.py lna/kit.py
	$(PYTHON) -m lna.gmid $*

sizing: build/sizing/report.txt

build/sizing/report.txt: tables lna/sizing.py $(wildcard cells/*.spice) benches/stage_op.sp benches/stage_ac.sp
	$(PYTHON) -m lna.sizing

tanks: build/bank/report.txt

build/bank/report.txt: lna/tank.py benches/drain_load.sp benches/bank_lo_ac.sp benches/bank_hi_ac.sp $(wildcard cells/*.spice)
	mkdir -p build/bank
	$(PYTHON) -m lna.tank --fit > $@.tmp && mv $@.tmp $@
	cat $@

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
