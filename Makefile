# snotrim build, tests and recorded runs

VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/snotrim.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
COMMA := ,
JOBS ?= $(shell nproc)

.PHONY: all setup netlists test ci tone signoff clean switches settle2 ota_ac

# A recorded run keeps what signoff printed, under a line naming the command, in runs/.
define record
	mkdir -p runs build
	{ echo "# made by make $(1): $(SIGNOFF) sim $(CONFIG) $(2)"; $(SIGNOFF) sim $(CONFIG) $(2); } > build/$(1).txt
	mv build/$(1).txt runs/$(1).txt
	cat runs/$(1).txt
endef

all: netlists

# Python packages the project imports, in a venv whose python3 the post scripts use
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# xschem leaf cells
netlists: build/cells/ota.spice

build/cells/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/cells --netlist_filename $*.spice $<
	! grep -n 'IS MISSING' $@

# the OTA's two halves are schematics of their own
build/cells/ota.spice: cells/ota_core.sch cells/ota_core.sym cells/ota_cmfb.sch cells/ota_cmfb.sym

test: netlists
	$(PYTHON) -m pytest -q tests

# CI's test command: unit tests, then the whole sign-off
ci: test
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# main job: the whole modulator converting a -6 dBFS tone at typical
tone: netlists
	$(SIGNOFF) sim $(CONFIG) tone --corner typical

# tone bench stimulus, chosen once on the ideal loop before any transistor run
.PHONY: stimulus
stimulus:
	mkdir -p runs
	$(PYTHON) -m snotrim.stimulus --output benches/tone_stimulus.inc --log runs/stimulus.txt

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

# switch sizing, slow_cold at -40 C
switches:
	$(call record,switches,switches --corner slow_cold)

# OTA alone: open loop, swing, CMFB loop, current, and start-up from a supply ramp at both temperature ends
ota_ac: netlists
	$(call record,ota_ac,ota_ac --corner typical$(COMMA)slow_cold$(COMMA)fast_hot -j 2)
	$(call record,ota_ac_temperatures,ota_ac --corner typical$(COMMA)slow_cold$(COMMA)fast_hot --at temp=-40$(COMMA)85 -j 2)

# second integrator settling at slow_cold
settle2: netlists
	$(call record,settle2,settle2 --corner slow_cold)

clean:
	rm -rf build/cells build/signoff

# block characterisation
.PHONY: comparator comparator_mismatch clkgen ctrl bias vcmgen

comparator:
	$(call record,comparator,comparator --corner typical$(COMMA)slow_cold$(COMMA)fast_hot -j 2)

# 20 mismatch samples at typical, each with the offsets of both comparators
comparator_mismatch:
	$(call record,comparator_mismatch,comparator --corner typical --samples 20 -j 2)

clkgen:
	$(call record,clkgen,clkgen --corner typical$(COMMA)slow_cold$(COMMA)fast_hot -j 2)

ctrl:
	$(call record,ctrl,ctrl --corner typical$(COMMA)slow_cold$(COMMA)fast_hot -j 2)

bias:
	$(call record,bias,bias --corner typical$(COMMA)slow_cold$(COMMA)fast_hot --at temp=-40$(COMMA)27$(COMMA)85 -j 2)

vcmgen:
	$(call record,vcmgen,vcmgen --corner typical$(COMMA)slow_cold$(COMMA)fast_hot -j 2)
