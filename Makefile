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

all: rtl $(VENV)/.done layout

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

# transconductor layout, drawn with the kit's PCells by klayout.db
.PHONY: layout
layout: build/layout/ota.gds rules

# two of the kit's rules, measured on the drawn transconductor
.PHONY: rules
rules: build/layout/ota.gds
	$${PYTHON_EXE:-python3} scripts/kit_rules.py build/layout/ota.gds

build/layout/ota.gds: layout/ota.py cells/ota.spice
	$${PYTHON_EXE:-python3} layout/ota.py

# picture of the drawn transconductor, committed with its script
.PHONY: plots
plots: build/layout/ota.gds
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/ota.gds doc/plots/ota_layout.png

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

# measurement tests, then every configuration, then what stays open
test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
