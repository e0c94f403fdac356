# Narif build and test

KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_VERILOG := $(KIT_CELLS)/verilog
KIT_LIBERTY := $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl cal test pytest signoff clean

all: rtl $(VENV)/.done layout merged model

# python environment for sizing scripts, measurements and tests
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# calibration logic for d_cosim
rtl: build/rtl/narif_cal.vvp build/logic/narif_cal_gates.spice

build/rtl/sg13g2_lgcp_1.v: scripts/kit_icg.py $(KIT_VERILOG)/sg13g2_stdcell.v
	@mkdir -p $(@D)
	python3 scripts/kit_icg.py $(KIT_VERILOG)/sg13g2_stdcell.v > $@.tmp
	mv $@.tmp $@

build/rtl/narif_cal.vvp: rtl/narif_cal.sv build/rtl/sg13g2_lgcp_1.v
	iverilog -g2012 -Wall -o $@ $^ $(KIT_VERILOG)/sg13g2_udp.v

# the same logic in kit cells, for the power-down bench
build/logic/narif_cal.json: rtl/narif_cal.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -p "read_liberty -lib $(KIT_LIBERTY); \
	  read_slang rtl/narif_cal.sv; synth -top narif_cal -flatten; \
	  dfflibmap -liberty $(KIT_LIBERTY); abc -liberty $(KIT_LIBERTY); opt_clean; \
	  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; write_json $@"

build/logic/narif_cal_gates.spice: scripts/logic_gates.py build/logic/narif_cal.json
	python3 scripts/logic_gates.py build/logic/narif_cal.json $(KIT_CELLS)/spice/sg13g2_stdcell.spice \
	  narif_cal build/logic/narif_cal_done.ic > $@.tmp
	mv $@.tmp $@

# drawn cells, each by its own klayout.db script with the kit's PCells
DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/*.py))
GDS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: layout merged
layout: $(GDS) rules

# The kit's PCell library writes its preprocessed modules under the temporary folder and removes
# them again, so each script gets a folder of its own, where scripts that run at once can't meet.
build/layout/%.gds: layout/%.py cells/%.spice
	@mkdir -p build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $${PYTHON_EXE:-python3} layout/$*.py

# drawn cells, extracted by Magic as the cells' own configurations sign them off; kept once the
# merged netlists are made, because the model records read build/extracted/ota.spice
.SECONDARY: $(DRAWN:%=build/extracted/%.spice)
build/extracted/%.spice: build/layout/%.gds signoff/%.toml
	signoff extract signoff/$*.toml $*

# Magic's extraction of each drawn cell, with each transistor's fingers merged into one
# instance (m), as the benches of the whole filter simulate it. It needs the layout to match its
# schematic, so a planted fault that LVS must catch builds only the layout.
merged: $(MERGED)

build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	python3 scripts/merge_fingers.py $< $@

# two of the kit's rules, measured on every drawn cell
.PHONY: rules
rules: $(GDS)
	@for gds in $(GDS); do $${PYTHON_EXE:-python3} scripts/kit_rules.py $$gds || exit 1; done

# pictures of the drawn cells, committed with their script
.PHONY: plots
plots: $(GDS)
	@for cell in $(DRAWN); do 	  $${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

# datasheet pictures from named bench runs, for example
# make datasheet-plots RUNS='build/sim/{bench}_{corner}/spec/{bench}/{corner}' LABEL='...'
.PHONY: datasheet-plots
datasheet-plots: $(VENV)/.done
	$(PYTHON) scripts/datasheet_plots.py '$(RUNS)' '$(LABEL)'

# area of the drawn cells and estimate of the whole filter
.PHONY: area
area: $(GDS) build/logic/narif_cal.json
	$${PYTHON_EXE:-python3} scripts/area_estimate.py build/logic/narif_cal.json $(KIT_LIBERTY) $(GDS)

# untrimmed output offset over mismatch samples, about 7 CPU-minutes
.PHONY: offset
offset: all
	signoff sim signoff/narif.toml offset --corner typ --samples 10 -j 1 --out build/sim/offset
	$(PYTHON) scripts/offset_stats.py build/sim/offset/spec/offset

# calibrate at the typical corner and print the code and corner
cal: all
	signoff sim signoff/narif.toml cal --corner typ --samples 0 --out build/cal -j 1

# calibration logic through the stock flow, into build/flow
.PHONY: flow
flow:
	python3 -m narif.flow

# cocotb bench and reset test of the calibration logic
.PHONY: logic
logic: rtl $(VENV)/.done
	signoff sim signoff/narif.toml logic -j 1 --out build/sim/logic

# Verilog-A biquad, compiled by OpenVAF
.PHONY: model
model: build/model/narif_biquad.osdi

build/model/narif_biquad.osdi: model/narif_biquad.va
	@mkdir -p $(@D)
	openvaf $< -o $@


# records on the model, too long for CI, committed under doc/records
.PHONY: thd-sweep trim-search
thd-sweep: all build/extracted/ota.spice
	$(PYTHON) -m narif.model.records thd-sweep doc/records/thd_sweep.md
	$(PYTHON) scripts/plot_records.py

trim-search: all build/extracted/ota.spice
	$(PYTHON) -m narif.model.records trim-search doc/records/trim_search.md
	$(PYTHON) scripts/plot_records.py

# corner drift after calibration on the whole circuit, about 20 CPU-minutes, into doc/records
DRIFT := build/sim/drift
.PHONY: drift
drift: all
	signoff sim benches/records/records.toml drift --corner typ --samples 0 -j 1 --out $(DRIFT)/typ
	signoff sim benches/records/records.toml drift --corner typ --at temp=0 --samples 0 -j 1 --out $(DRIFT)/typ_0c
	signoff sim benches/records/records.toml drift --corner typ --at temp=70 --samples 0 -j 1 --out $(DRIFT)/typ_70c
	signoff sim benches/records/records.toml drift --corner slow_cold --samples 0 -j 1 --out $(DRIFT)/slow_cold
	signoff sim benches/records/records.toml drift --corner fast_hot --samples 0 -j 1 --out $(DRIFT)/fast_hot
	$(PYTHON) scripts/drift_record.py doc/records/drift.md \
	  "typ, calibrated at 27 C" $(DRIFT)/typ/spec/drift/typ \
	  "typ, calibrated at 0 C" "$$(ls -d $(DRIFT)/typ_0c/spec/drift/typ*)" \
	  "typ, calibrated at 70 C" "$$(ls -d $(DRIFT)/typ_70c/spec/drift/typ*)" \
	  "slow_cold, calibrated at 0 C" $(DRIFT)/slow_cold/spec/drift/slow_cold \
	  "fast_hot, calibrated at 70 C" $(DRIFT)/fast_hot/spec/drift/fast_hot

# measurement tests, then every configuration, then what stays open
# the configurations run side by side, each with its own log, and print in turn
test: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config started"; \
	  signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
