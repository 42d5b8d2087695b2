# snotrim build, tests and recorded runs

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/snotrim.toml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all netlists test tone signoff clean

all: netlists

# xschem leaf cells
netlists: build/cells/ota.spice

build/cells/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_subckt 1; set undo_type memory' \
	  -o build/cells --netlist_filename $*.spice $<

test: netlists
	$(PYTHON) -m pytest -q tests

# main job: the whole modulator converting a -6 dBFS tone at typical
tone: netlists
	$(SIGNOFF) sim $(CONFIG) tone --corner typical

signoff: netlists
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build/cells build/signoff
