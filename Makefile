PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid sizing layout layout-picture test signoff check hd3-halving plots clean

all: gmid sizing

gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: pga/gmid.py pga/spice.py pga/waveform.py
	$(PYTHON) -m pga.gmid --out build/gmid

sizing: gmid
	$(PYTHON) -m pga.sizing --tables build/gmid

# the drawn OTA core; its sizes are read from the circuit files
layout: build/layout/pga_ota.gds

build/layout/pga_ota.gds: layout/pga_ota.py pga/devices.py pga/spice.py circuits/pga_ota.spice circuits/pga_bias.spice circuits/pga_stage1.spice circuits/pga_stage2.spice circuits/pga_cmfb.spice
	$(PYTHON) -m layout.pga_ota --out $@

# the picture of the drawn core in the README, committed with its generator layout/picture.py
layout-picture: layout
	$(PYTHON) layout/picture.py build/layout/pga_ota.gds --out doc/pga_ota_layout.png

test: gmid
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

check: sizing layout test signoff

# halving the output must lower hd3 by about 12 dB, which shows it lies above the simulator floor
hd3-halving:
	mkdir -p build/halving
	$(SIGNOFF) sim signoff/pga.toml hd3 --corner tt
	cp build/signoff/pga.sim.hd3/spec/values.csv build/halving/full.csv
	$(SIGNOFF) sim signoff/pga.toml hd3 --corner tt --at scale=0.5
	cp build/signoff/pga.sim.hd3/spec/values.csv build/halving/half.csv
	$(PYTHON) -m pga.halving build/halving/full.csv build/halving/half.csv

CORNER ?= tt

# the device table needs the schematic, because an extracted netlist renumbers its devices
.PHONY: operating-point
operating-point:
	$(SIGNOFF) sim sim/operating.toml operating --corner $(CORNER) --schematic --out build/operating
	@cat build/operating/spec/operating/$(CORNER)/post.log

# each worker simulates in a copy of its own, because signoff sim writes into the root that it runs in
.PHONY: crossings
crossings:
	$(PYTHON) -m pga.crossings sim/crossings.toml --benches ol_gain dm_loop cm_loop closed_ac function startup --signoff $(SIGNOFF) --out doc/crossings.rst

clean:
	rm -rf build
