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
# A failed run is recorded too, with its exit status, and fails the target.
define record
	mkdir -p runs build
	echo "# made by make $(1): $(SIGNOFF) sim $(CONFIG) $(2)" > build/$(1).txt; \
	  $(SIGNOFF) sim $(CONFIG) $(2) >> build/$(1).txt 2>&1; status=$$?; \
	  echo "# exit status $$status" >> build/$(1).txt; mv build/$(1).txt runs/$(1).txt; cat runs/$(1).txt; exit $$status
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
netlists: build/cells/ota.spice build/cells/ota2.spice build/cells/ota_lvs.spice

build/cells/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/cells --netlist_filename $*.spice $<
	! grep -n 'IS MISSING' $@

# the OTA's two halves are schematics of their own
build/cells/ota.spice build/cells/ota2.spice build/cells/ota_lvs.spice: \
  cells/ota_core.sch cells/ota_core.sym cells/ota_cmfb.sch cells/ota_cmfb.sym

# ota as LVS sees it: the estimated wire loads (lvs_ignore=open) left out. Its halves are renamed so
# that a deck holding ota2 as well never takes them for ota2's, which keep their estimates.
build/cells/ota_lvs.spice: cells/ota.sch cells/ota.sym
	mkdir -p build/cells build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o build/cells --netlist_filename ota_lvs.spice $<
	sed -i -E '/^(\.subckt|x)/s/\<ota_(core|cmfb)\>/ota_\1_lvs/g' $@
	! grep -n -i 'IS MISSING\|cparasitic' $@

# Magic layout of the first integrator's network, drawn by its Tcl script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout layout_png
layout: build/layout/int1_sc.gds build/layout/ota.gds

# Magic writes rppd resistors without their EXTBlock layer, which the kit's decks need; extblock.py adds it
# and leaves a GDS without rppd untouched
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@
	cd build/layout && LAYOUT_GDS=$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	! grep -n 'Error' build/layout/$*.log
	test -s $@
	klayout -zz -r layout/extblock.py -rd gds=$@

# the drawn OTA's extraction with its fingers merged into the schematic's multi-finger devices, for simulation
.PHONY: extracted
extracted: build/layout/ota_extracted.spice

build/layout/ota_extracted.spice: build/layout/ota.gds build/cells/ota_lvs.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/int1.toml ota
	python3 layout/merge_fingers.py build/extracted/ota.spice $@

# pictures of the layouts for doc/design.md
layout_png: build/layout/int1_sc.gds build/layout/ota.gds
	klayout -zz -r layout/render.py -rd gds=build/layout/int1_sc.gds -rd png=doc/layout-int1_sc.png
	klayout -zz -r layout/render.py -rd gds=build/layout/ota.gds -rd png=doc/layout-ota.png

# the drawn first integrator's charge meter at every trim code and corner, extracted and schematic
.PHONY: int1_rho
int1_rho: CONFIG := signoff/int1.toml
int1_rho: layout
	$(call record,int1_rho,int1_rho --corner typical$(COMMA)slow_cold$(COMMA)fast_hot --at all_codes=1 -j 2)
	$(call record,int1_rho_schematic,int1_rho --corner typical$(COMMA)slow_cold$(COMMA)fast_hot --at all_codes=1 --schematic -j 2)

test: netlists
	$(PYTHON) -m pytest -q tests

# CI's test command: unit tests and the layout, then the whole sign-off of each configuration
ci: test layout extracted
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run signoff/int1.toml -j $(JOBS)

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
	$(call record,ota_ac,ota_ac ota_start --corner typical$(COMMA)slow_cold$(COMMA)fast_hot -j 2)
	$(call record,ota_ac_temperatures,ota_ac ota_start --corner typical$(COMMA)slow_cold$(COMMA)fast_hot --at temp=-40$(COMMA)85 -j 2)

# second integrator settling at slow_cold
settle2: netlists
	$(call record,settle2,settle2 --corner slow_cold)

# charge transfers at every code on the drawn int1_sc and ota, then the trim bench over its 8 seeds at each corner
.PHONY: trim
trim: netlists layout extracted
	$(call record,charge,charge --corner typical$(COMMA)slow_cold$(COMMA)fast_hot -j 3)
	$(call record,trim,trim --corner typical$(COMMA)slow_cold$(COMMA)fast_hot -j $(JOBS))

clean:
	rm -rf build/cells build/signoff build/layout

# each block's shortest bench at the crossings of the ranges, outside CI
CROSSED_CORNERS := ss_1v08_hot,ff_1v32_cold,ff_1v08_hot,sf_1v08_cold,fs_1v08_cold,ss_bcs_passives,ff_wcs_passives
CROSSED_BENCHES := loop1 loop2 settle1 settle2 comparator clkgen ctrl bias vcmgen

.PHONY: crossed
crossed: netlists
	mkdir -p runs build
	echo "# made by make crossed: $(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j $(JOBS)" > build/crossed.txt
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) -j $(JOBS) >> build/crossed.txt 2>&1; \
	  status=$$?; echo "# exit status $$status" >> build/crossed.txt; mv build/crossed.txt runs/crossed.txt; cat runs/crossed.txt; exit $$status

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
