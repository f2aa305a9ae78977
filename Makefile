PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid sizing test signoff check hd3-halving plots clean

all: gmid sizing

gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: pga/gmid.py pga/spice.py pga/waveform.py
	$(PYTHON) -m pga.gmid --out build/gmid

sizing: gmid
	$(PYTHON) -m pga.sizing --tables build/gmid

test: gmid
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

check: sizing test signoff

# halving the output must lower hd3 by about 12 dB, which shows it lies above the simulator floor
hd3-halving:
	mkdir -p build/halving
	$(SIGNOFF) sim signoff/pga.toml hd3 --corner tt
	cp build/signoff/pga.sim.hd3/spec/values.csv build/halving/full.csv
	$(SIGNOFF) sim signoff/pga.toml hd3 --corner tt --at scale=0.5
	cp build/signoff/pga.sim.hd3/spec/values.csv build/halving/half.csv
	$(PYTHON) -m pga.halving build/halving/full.csv build/halving/half.csv

clean:
	rm -rf build
