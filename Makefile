IVERILOG ?= iverilog
PYTHON ?= python3
KLAYOUT ?= klayout
CONFIG = signoff/javrik.toml
BLOCKS = javrik_bias javrik_detector javrik_averager javrik_preamp javrik_comparator

.PHONY: all rtl layout reduced core-png test wake logic signoff clean flow flow-png

all: rtl layout

rtl: build/rtl/javrik_logic.vvp build/rtl/javrik_logic_pair.vvp

# plain vvp image, ngspice's ivlng shim loads its own ivlng.vpi at run time
build/rtl/javrik_logic.vvp: rtl/javrik_logic.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s javrik_logic -o $@ $<

# two copies in one d_cosim instance, for the wakeup bench's two PD phases
build/rtl/javrik_logic_pair.vvp: rtl/javrik_logic.sv benches/javrik_logic_pair.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s javrik_logic_pair -o $@ $^

# GDS of each drawn block, from the kit's PCells
layout: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%_layout.py layout/javrik_core.py layout/javrik_kit.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd cells=$* -rd out=$(@D) -r layout/javrik_core.py

# Magic's netlist of each drawn block, reduced for the whole-circuit benches
reduced: $(BLOCKS:%=build/reduced/%.spice)

build/reduced/%.spice: build/layout/%.gds analog/%.sp layout/javrik_reduce.py
	mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/javrik_reduce.py build/extracted/$*.spice $@

# picture of the drawn core, committed as doc/javrik_core.png
core-png: $(BLOCKS:%=build/layout/%.gds)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd out=doc/javrik_core.png -r layout/javrik_png.py

# the correlator through the stock OpenROAD flow on two cores
FLOW_RUN = build/flow
FLOW_GDS = $(FLOW_RUN)/results/ihp-sg13g2/javrik_logic/base/6_final.gds

flow:
	$(PYTHON) flow/javrik_flow.py $(FLOW_RUN)

$(FLOW_GDS): rtl/javrik_logic.sv flow/javrik_flow.py flow/config.mk flow/javrik.sdc flow/tracks.tcl flow/fastroute.tcl
	$(PYTHON) flow/javrik_flow.py $(FLOW_RUN)

# picture of the routed correlator, committed as doc/javrik_logic_routed.png
flow-png: $(FLOW_GDS) flow/routed_png.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd gds=$(FLOW_GDS) -rd out=doc/javrik_logic_routed.png -r flow/routed_png.py

test: rtl
	$(PYTHON) -m pytest -q tests

wake: rtl
	signoff sim $(CONFIG) wake --corner tt

# self-checking bench and reset test of the logic around the model, in Icarus
logic:
	sh tests/logic/run.sh

# parameter files in build/model/spec/model/CORNER/, beside each corner's figures
.PHONY: model
MODEL_JOBS ?=
model:
	signoff sim $(CONFIG) model --corner tt,slow_cold,fast_hot $(if $(MODEL_JOBS),-j $(MODEL_JOBS)) --out build/model

signoff: rtl reduced
	signoff run $(CONFIG)

clean:
	rm -rf build

RECORDS = records/javrik_records.toml
RECORD_RUNS = build/records
CROSSINGS = slow_cold_high_supply fast_hot_low_supply slow_cold_fast_passives fast_hot_slow_passives
CROSSING_BENCHES = averager_tau preamp_trip comparator_decide detector_envelope headroom
SENS_CORNERS = tt slow_cold fast_hot
CIRCUITS = $(RECORDS) $(wildcard analog/*.sp) benches/javrik_bench.inc

.PHONY: crossings sens-check

# each block's shortest bench at the four crossings of the ranges, into doc/crossings.rst (make -j3)
crossings: $(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS:%=$(RECORD_RUNS)/crossings/$(bench).%.cpu))
	$(PYTHON) records/crossings.py $(RECORDS) $(RECORD_RUNS)/crossings doc/crossings.rst $(wildcard signoff/*.toml)

# headroom judges the bias block, which is not drawn, so it runs on the schematics as in CI
.SECONDEXPANSION:
$(RECORD_RUNS)/crossings/%.cpu: $(CIRCUITS) benches/$$(firstword $$(subst ., ,$$*)).sp $(BLOCKS:%=build/layout/%.gds)
	mkdir -p $(@D)
	-/usr/bin/time -o $@ -f "cpu_seconds %U %S" signoff sim $(RECORDS) $(word 1,$(subst ., ,$*)) \
		--corner $(word 2,$(subst ., ,$*)) -j 1 $(if $(filter headroom.%,$*),--schematic) \
		--out $(RECORD_RUNS)/crossings/$* > $(RECORD_RUNS)/crossings/$*.out 2>&1

# square-law check of the sensitivity at -54, -48 and -42 dBm, into doc/sens_scaling.rst (make -j3, an hour a corner)
sens-check: $(SENS_CORNERS:%=$(RECORD_RUNS)/sens_scaling/%.cpu)
	$(PYTHON) records/sens_scaling.py $(RECORDS) $(RECORD_RUNS)/sens_scaling doc/sens_scaling.rst

$(RECORD_RUNS)/sens_scaling/%.cpu: $(CIRCUITS) benches/sens.py benches/sens_post.py benches/sens_front.cir benches/trip.cir
	mkdir -p $(@D)
	-/usr/bin/time -o $@ -f "cpu_seconds %U %S" signoff sim $(RECORDS) sens_scaling --corner $* -j 1 --schematic \
		--out $(RECORD_RUNS)/sens_scaling/$* > $(RECORD_RUNS)/sens_scaling/$*.out 2>&1

# datasheet plots and figure table from recorded runs (the plots need matplotlib)
.PHONY: wake-png margins-png datasheet-table
wake-png: $(RECORD_RUNS)/wake_waveform.csv
	$(PYTHON) records/plots.py wake $< doc/wake_waveform.png

$(RECORD_RUNS)/wake_waveform.csv: $(CIRCUITS) records/wake_waveform.sp benches/javrik_wake.inc rtl/javrik_logic.sv
	mkdir -p $(@D)
	signoff sim $(RECORDS) wake_waveform --corner tt -j 1 --out $(RECORD_RUNS)/wake_waveform \
		> $(RECORD_RUNS)/wake_waveform.out 2>&1

margins-png:
	$(PYTHON) records/plots.py margins $(RECORD_RUNS)/sens_scaling doc/margins.png

# RUN names the whole signoff run whose values.csv is read
SIGNOFF_VALUES = build/signoff/javrik/spec/values.csv
datasheet-table:
	$(PYTHON) records/datasheet_table.py $(SIGNOFF_VALUES) "$(RUN)" doc/datasheet_figures.rst \
		signoff/javrik.limits.toml signoff/javrik.toml

RECORD_JOBS ?= 2
MODEL_RECORDS = records/model_records.toml records/model_records.py records/model_records_tb.sv rtl/javrik_logic.sv model/javrik_afe_model.sv

.PHONY: model-records ber-png

# the model's BER waterfall, wake-up and sample phase records into doc/model_records.rst, with fresh parameter files
model-records: MODEL_JOBS = $(RECORD_JOBS)
model-records: model $(MODEL_RECORDS)
	$(PYTHON) records/model_records.py -j $(RECORD_JOBS) records/model_records.toml $(RECORD_RUNS)/model \
		doc/model_records.csv doc/model_records.rst

# picture of the waterfall, committed as doc/ber_waterfall.png
ber-png: doc/model_records.csv records/ber_png.py records/model_records.toml
	$(PYTHON) records/ber_png.py records/model_records.toml doc/model_records.csv doc/ber_waterfall.png
