# Narif build and test

KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl cal test pytest signoff clean

all: rtl $(VENV)/.done

# python environment for sizing scripts, measurements and tests
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# calibration logic for d_cosim
rtl: build/rtl/narif_cal.vvp

build/rtl/sg13g2_lgcp_1.v: scripts/kit_icg.py $(KIT_VERILOG)/sg13g2_stdcell.v
	@mkdir -p $(@D)
	python3 scripts/kit_icg.py $(KIT_VERILOG)/sg13g2_stdcell.v > $@

build/rtl/narif_cal.vvp: rtl/narif_cal.sv build/rtl/sg13g2_lgcp_1.v
	iverilog -g2012 -Wall -o $@ $^ $(KIT_VERILOG)/sg13g2_udp.v

# calibrate at the typical corner and print the code and corner
cal: all
	signoff sim signoff/narif.toml cal --corner typ --out build/cal -j 1

# measurement tests, then every configuration, then what stays open
test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
