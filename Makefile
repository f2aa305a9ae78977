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

check: test signoff

# halving the output should lower hd3 by about 12 dB, above the simulator floor
hd3-halving:
	$(SIGNOFF) sim signoff/pga.toml hd3 --corner tt
	$(SIGNOFF) sim signoff/pga.toml hd3 --corner tt --at scale=0.5

clean:
	rm -rf build
