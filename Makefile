PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all gmid sizing layout layout-picture model test signoff check hd3-halving clean

all: gmid sizing

gmid: build/gmid/nfet_01v8.csv

build/gmid/nfet_01v8.csv: pga/gmid.py pga/spice.py pga/waveform.py
	$(PYTHON) -m pga.gmid --out build/gmid

sizing: gmid
	$(PYTHON) -m pga.sizing --tables build/gmid

# the drawn OTA core and feedback network; their sizes are read from the circuit files
layout: build/layout/pga_ota.gds build/layout/pga_ota_wiring.csv build/layout/pga_feedback.gds

build/layout/pga_ota.gds: layout/pga_ota.py layout/kit.py pga/devices.py pga/spice.py circuits/pga_ota.spice circuits/pga_bias.spice circuits/pga_stage1.spice circuits/pga_stage2.spice circuits/pga_cmfb.spice
	$(PYTHON) -m layout.pga_ota --out $@

# the network's netlist is typed out by its script, so a change there reaches the layout too
circuits/pga_feedback.spice: circuits/pga_feedback.py
	$(PYTHON) circuits/pga_feedback.py $@

build/layout/pga_feedback.gds: layout/pga_feedback.py layout/kit.py pga/devices.py pga/spice.py circuits/pga_feedback.spice
	$(PYTHON) -m layout.pga_feedback --out $@

# wiring of the matched nodes of the drawn network, each p net within 2 % or 1 fF of its n net, and the couplings
# of xp and xn to each range line within 0.2 fF of each other; every miss is named
.PHONY: network-wiring
network-wiring: layout
	$(SIGNOFF) extract signoff/pga_feedback.toml pga_feedback
	$(PYTHON) -m pga.capacitance build/extracted/pga_feedback.spice --percent 2 --femtofarads 1 \
	  --pair xp xn --pair tapp tapn --pair endp endn --pair feedbackp feedbackn \
	  --coupling xp xn gain0 --coupling xp xn gain12 --coupling-femtofarads 0.2

# wiring capacitance, rail junctions and source drops of the drawn core, measured on its GDS and its extraction
build/layout/pga_ota_wiring.csv: build/layout/pga_ota.gds layout/pga_ota_metrics.py
	$(SIGNOFF) extract signoff/pga_ota.toml
	$(PYTHON) -m layout.pga_ota_metrics table --gds build/layout/pga_ota.gds --extracted build/extracted/pga_ota.spice --out $@

# the committed copy of that table, which signoff/pga_ota.toml compares with the one just built
.PHONY: layout-table check-layout
layout-table: build/layout/pga_ota_wiring.csv
	mkdir -p doc/layout
	cp build/layout/pga_ota_wiring.csv doc/layout/pga_ota_wiring.csv

# exits non-zero and names every budget of the drawn core that the table misses
check-layout: build/layout/pga_ota_wiring.csv
	$(PYTHON) -m layout.pga_ota_metrics check build/layout/pga_ota_wiring.csv

# the pictures of the drawn blocks in the README and datasheet, committed with their generator layout/picture.py
layout-picture: layout
	$(PYTHON) layout/picture.py build/layout/pga_ota.gds --out doc/pga_ota_layout.png \
	  --ports xp xn voutp voutn sensep sensen vcm iref ena vdd vss o1p o1n vcmfb
	$(PYTHON) layout/picture.py build/layout/pga_feedback.gds --out doc/pga_feedback_layout.png \
	  --ports vinp vinn xp xn voutp voutn range vdd vss

# the verilog-a macromodel of the core, compiled for ngspice
model: build/model/pga_ota.osdi

build/model/pga_ota.osdi: models/pga_ota.va
	mkdir -p build/model
	openvaf models/pga_ota.va -o $@

# phase margin of each loop at its worst corner with one group of nets at a time freed of its drawn wiring
WIRING_NETS := o1p,o1n xstage2_zp,xstage2_zn voutp,voutn xstage1_fold_p,xstage1_fold_n \
  xstage1_load_p,xstage1_load_n xp,xn xstage1_tail vcmfb xcmfb_sense

.PHONY: wiring-cost
wiring-cost: layout
	rm -rf build/wiring_cost
	$(SIGNOFF) sim signoff/pga.toml dm_loop --corner ss_hot_low --out build/wiring_cost/dm
	$(PYTHON) -m pga.wiring_cost build/wiring_cost/dm/spec/dm_loop/ss_hot_low --bench dm_loop \
	  --groups $(WIRING_NETS) --scratch build/wiring_cost/dm_freed
	$(SIGNOFF) sim signoff/pga.toml cm_loop --corner ff_hot_low --out build/wiring_cost/cm
	$(PYTHON) -m pga.wiring_cost build/wiring_cost/cm/spec/cm_loop/ff_hot_low --bench cm_loop \
	  --groups $(WIRING_NETS) --scratch build/wiring_cost/cm_freed

# a card of the macromodel for each corner, fitted and checked by the model bench, written into models/ by pga/cards.py
# the sign-off corners of the locked limits, at which every record runs
CORNERS := tt ss_cold ss_hot ss_hot_low ff_hot_low

.PHONY: model-cards
model-cards: layout model
	rm -rf build/cards
	@for corner in $(CORNERS); do \
	  echo "signoff sim signoff/pga.toml model --corner $$corner"; \
	  $(SIGNOFF) sim signoff/pga.toml model --corner $$corner --out build/cards/$$corner \
	    || echo "model-cards: the run at $$corner failed"; \
	done
	$(PYTHON) -m pga.cards --config signoff/pga.toml --runs build/cards --corners $(CORNERS) --out models

# the model's tests run the compiled model in ngspice
test: gmid model
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "pending items (signoff/pending):"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "none"; fi

check: sizing layout check-layout network-wiring model test signoff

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

# range-switch settling on the macromodel at every corner, and at tt on the extracted core too, outside make check

# a corner that fails is recorded in the table and does not stop the others, and the collector exits non-zero for it
.PHONY: settling
settling: layout model
	@for corner in $(CORNERS); do \
	  if [ $$corner = tt ]; then netlists="model transistors"; else netlists=model; fi; \
	  echo "signoff sim sim/settling.toml settling --corner $$corner -D netlists=\"$$netlists\" --out build/records/settling/$$corner"; \
	  $(SIGNOFF) sim sim/settling.toml settling --corner $$corner -D netlists="$$netlists" --out build/records/settling/$$corner \
	    || echo "settling: signoff sim ended with an error at $$corner"; \
	done
	$(PYTHON) -m pga.settling collect build/records/settling --corners $(CORNERS) --transistors tt --band 1e-3 \
	  --waveforms build/records/settling/waveforms --csv doc/records/settling.csv --rst doc/records/settling.rst

# two-tone im3 with the macromodel fitted at each corner, outside make check; a corner that fails leaves failed rows and the others still run

.PHONY: im3-sweep
im3-sweep: layout model
	rm -rf build/records/im3
	@for corner in $(CORNERS); do \
	  echo "signoff sim sim/im3.toml im3 --corner $$corner"; \
	  $(SIGNOFF) sim sim/im3.toml im3 --corner $$corner --out build/records/im3/$$corner || echo "im3-sweep: the run at $$corner failed"; \
	done
	$(PYTHON) -m pga.im3 collect sim/im3.toml --runs build/records/im3 --corners $(CORNERS) --csv doc/records/im3.csv --rst doc/records/im3.rst

# hd3 against output amplitude at tt, on the transistors through the hd3 bench one scale at a time and on the
# macromodel fitted as the model bench fits it; a point that fails stays in the record as a failed row
HD3_SCALES := 0.25 0.35 0.5 0.7 1 1.2 1.4 1.6 1.8 2 2.5 3 3.5

.PHONY: hd3-sweep
hd3-sweep: layout model
	rm -rf build/records/hd3
	@for scale in $(HD3_SCALES); do \
	  echo "signoff sim signoff/pga.toml hd3 --corner tt --at scale=$$scale"; \
	  $(SIGNOFF) sim signoff/pga.toml hd3 --corner tt --at scale=$$scale --out build/records/hd3/transistors/$$scale \
	    || echo "hd3-sweep: the transistor run at scale $$scale failed"; \
	done
	$(SIGNOFF) sim sim/hd3_sweep.toml hd3_model --corner tt -D scales="$(HD3_SCALES)" --out build/records/hd3/model \
	  || echo "hd3-sweep: the model run failed"
	$(PYTHON) -m pga.hd3_sweep collect --scales $(HD3_SCALES) --transistors build/records/hd3/transistors \
	  --model build/records/hd3/model --csv doc/records/hd3_sweep.csv --rst doc/records/hd3_sweep.rst

# gain against source resistance, input resistance and input bias current, outside make check

.PHONY: interface
interface: layout
	rm -rf build/records/interface
	@for corner in $(CORNERS); do \
	  echo "signoff sim sim/interface.toml interface --corner $$corner"; \
	  $(SIGNOFF) sim sim/interface.toml interface --corner $$corner --out build/records/interface/$$corner || echo "interface: the run at $$corner failed"; \
	done
	$(PYTHON) -m pga.interface --runs build/records/interface --corners $(CORNERS) --sources 50 200 1000 --csv doc/records/interface.csv

# the stamped figures of the whole sign-off runs, which the datasheet reads; run after make signoff
.PHONY: signoff-record
signoff-record:
	$(PYTHON) -m pga.signoff_record --configs $(notdir $(basename $(CONFIGS))) \
	  --values doc/records/signoff_values.csv --verdicts doc/records/signoff_runs.csv

# the curves of the datasheet, committed with their script doc/curves/plot.py
SPEC_RUN := build/signoff/pga/spec
PLOT := PYTHONPATH=. $(PYTHON) doc/curves/plot.py

.PHONY: curves
curves:
	$(PLOT) closed-loop $(SPEC_RUN)/closed_ac/tt/closed_ac_0.txt $(SPEC_RUN)/closed_ac/tt/closed_ac_1.txt --out doc/curves/closed_loop.png
	$(PLOT) hd3 doc/records/hd3_sweep.csv --limit -58 --out doc/curves/hd3.png
	$(PLOT) noise $(SPEC_RUN)/noise/tt/noise.txt --out doc/curves/noise.png
	$(PLOT) im3 doc/records/im3.csv --out doc/curves/im3.png
	$(PLOT) settling build/records/settling/waveforms --corner tt --edge 6.25e-6 --band 1e-3 --before 50e-9 --after 250e-9 \
	  --out doc/curves/settling.png

# the datasheet, from the stamped records of the whole sign-off runs and of the other targets, and the curves
.PHONY: datasheet
datasheet: curves
	$(PYTHON) -m pga.datasheet --config signoff/pga.toml --crossings sim/crossings.toml --cell-configs signoff/pga_ota.toml signoff/pga_feedback.toml \
	  --values doc/records/signoff_values.csv --verdicts doc/records/signoff_runs.csv \
	  --fixture benches/fixture.spice --deck benches/hd3.sp --readme README.md --circuits circuits \
	  --interface doc/records/interface.csv --hd3-sweep doc/records/hd3_sweep.csv --integrator doc/records/integrator.csv \
	  --im3 doc/records/im3.csv --im3-page doc/records/im3.rst \
	  --settling doc/records/settling.csv --settling-page doc/records/settling.rst \
	  --curves doc/curves --layout-pictures doc/pga_ota_layout.png doc/pga_feedback_layout.png --out doc/datasheet.rst

clean:
	rm -rf build

# the integrator's datasheet rows on both extracted blocks, outside make check: five benches at every corner, the
# mismatch samples and tolerance sweeps at tt and the input common-mode sweep at tt and ss_cold, one simulation at a
# time. A run that fails is reported and the others go on, and the collector then exits non-zero for its figures.
INTEGRATOR := build/records/integrator
INTEGRATOR_BENCHES := supply rejection output_impedance step load_margin
INTEGRATOR_SAMPLES := 30
INTEGRATOR_COMMON_CORNERS := tt ss_cold
INTEGRATOR_COMMONS := 0 0.25 0.5 0.7 0.8 0.85 0.9 0.95 1 1.05 1.1 1.2
INTEGRATOR_REFERENCES := 8u 10u 12u
INTEGRATOR_VCM_LEVELS := 0.8 0.9 1.0
integrator_list = $(shell echo $(1) | tr ' ' ',')

# the command is written beside each run, because the record names the run that made each figure
.PHONY: integrator
integrator: layout
	rm -rf $(INTEGRATOR)
	@run() { out=$(INTEGRATOR)/$$1; shift; command="signoff sim sim/integrator.toml $$* -j 1"; echo "$$command"; \
	  $(SIGNOFF) sim sim/integrator.toml "$$@" -j 1 --out $$out || echo "integrator: $$command ended with an error"; \
	  mkdir -p $$out && echo "$$command" > $$out/command.txt; }; \
	for corner in $(CORNERS); do \
	  for bench in $(INTEGRATOR_BENCHES); do run $$bench/$$corner $$bench --corner $$corner; done; \
	done; \
	for bench in rejection hd2; do run $$bench/samples $$bench --corner tt --samples $(INTEGRATOR_SAMPLES); done; \
	for corner in $(INTEGRATOR_COMMON_CORNERS); do \
	  run common_range/$$corner common_range --corner $$corner --at common=$(call integrator_list,$(INTEGRATOR_COMMONS)); \
	done; \
	run tolerance/reference tolerance --corner tt --at reference=$(call integrator_list,$(INTEGRATOR_REFERENCES)); \
	run tolerance/common_level tolerance --corner tt --at common_level=$(call integrator_list,$(INTEGRATOR_VCM_LEVELS))
	$(PYTHON) -m pga.integrator_record --runs $(INTEGRATOR) --config signoff/pga.toml --gain-row function --hd3-row hd3 \
	  --corners $(CORNERS) --sample-corner tt --samples $(INTEGRATOR_SAMPLES) --common-corners $(INTEGRATOR_COMMON_CORNERS) \
	  --commons $(INTEGRATOR_COMMONS) --references $(INTEGRATOR_REFERENCES) --vcm-levels $(INTEGRATOR_VCM_LEVELS) \
	  --csv doc/records/integrator.csv
