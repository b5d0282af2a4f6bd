# ------------------------------------------------------------------------------
# Makefile   pleat-drive: netlists, drawn macro, benches, sign-off
# ------------------------------------------------------------------------------

CELLS   := bias_mirror fvf_core cm_inverter wake_precharge pd_clamp
MACRO   := pleat_drive
DRAWN   := $(CELLS) $(MACRO)
CONFIG  := signoff/pleat_drive.toml
CORE    := signoff/fvf_core.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS     := build/layout/fvf_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KPYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER  ?= typ
TEMP    ?=
VDD     ?=
NETLIST := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

# --at temp=... and vdd=... only when given; otherwise the corner's own
AT := $(if $(strip $(TEMP)),--at temp=$(TEMP),) $(if $(strip $(VDD)),--at vdd=$(VDD),)

.PHONY: all netlist layout layout-png typ wake wake-range signoff test pytest cell-checks crossings clean drc lvs pex core-drc core-lvs core-pex model model-thd model-noise model-wake-pd datasheet

all: netlist

# xschem leaf cells -> build/netlist/CELL.spice (.subckt in the symbol's port order);
# the macro's netlist is the hand-written top with the leaves' netlists under it
netlist: $(NETLIST) build/netlist/$(MACRO).spice

# A kit that xschem cannot find leaves "IS MISSING" devices in a netlist that looks
# whole: the rule deletes it, so that no later run simulates it.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist $< \
	  || { rm -f $@; echo "make: xschem failed on $<: is PDK_ROOT ($(PDK_ROOT)) the folder that holds ihp-sg13g2?" >&2; exit 1; }
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@ >&2; rm -f $@; \
	  echo "make: xschem found no symbol for the devices above: is PDK_ROOT ($(PDK_ROOT)) the folder that holds ihp-sg13g2?" >&2; exit 1; fi
	@test -s $@ || { echo "make: xschem wrote no netlist for $*" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { rm -f $@; echo "make: $@ has no .subckt $*" >&2; exit 1; }

build/netlist/$(MACRO).spice: netlist/$(MACRO).spice $(NETLIST)
	cat $^ > $@

# the whole buffer at typical: the 1.2 -> 2.4 -> 1.2 V gate step (slew and overshoot), with
# the input offset by the nominal level shift and the level servo off (specification, section 3)
typ: netlist layout
	signoff sim $(CONFIG) step --corner typ --at servo=0 --samples 0

# enable edge from power-down, gate parked at VDD: time to settle within 20 mV, vg = 1.2 and 2.4 V
wake: wake-range netlist layout
	signoff sim $(CONFIG) wake --corner $(CORNER) $(AT) --samples 0

wake-range:
	@awk -v t="$(strip $(TEMP))" -v v="$(strip $(VDD))" 'BEGIN { \
	  num = "^-?[0-9]+([.][0-9]*)?$$"; \
	  if (t != "" && (t !~ num || t + 0 < -40 || t + 0 > 125)) { \
	    print "make wake: TEMP=" t " is outside the specification range -40 to 125 C" > "/dev/stderr"; exit 1 } \
	  if (v != "" && (v !~ num || v + 0 < 3.0 || v + 0 > 3.6)) { \
	    print "make wake: VDD=" v " is outside the specification range 3.0 to 3.6 V" > "/dev/stderr"; exit 1 } }'

# every sign-off configuration in signoff/; only SIGNOFF PASS is signed off
signoff: netlist layout
	@for c in $(CONFIGS); do signoff run $$c; done

# the leaf cells' own check decks (bench/cells/*_check.sp) at typ; they print their figures
cell-checks: netlist
	@mkdir -p build/cells
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cells/
	python3 tools/crossings.py --corner-file typ build/cells/corner.spice
	ln -sfn ../../build build/cells/build
	ln -sfn ../../bench build/cells/bench
	for d in bench/cells/*_check.sp; do echo "== $$d"; (cd build/cells && PDK=ihp-sg13g2 ngspice -b $$d) | grep -E '^[a-z_0-9]+ += ' || exit 1; done

# each block's check deck once at each crossing of the specification's ranges, on the
# drawn cell's extraction (outside CI): writes doc/crossings.md
crossings: netlist layout
	python3 tools/crossings.py

# the project's own tests of its measurement and log code
pytest:
	python3 -m pytest -q tests

# the README's test command: netlists, the drawn macro, own tests, every sign-off
# configuration, then the datasheet from their runs
test: netlist layout pytest
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; exit $$status
	python3 tools/datasheet.py

# the drawn blocks: layout/BLOCK.tcl in Magic -> build/layout/BLOCK.gds, the leaves first and
# then the macro, which reads their GDS (always redrawn: a few seconds). Magic leaves the nSD
# mark off bias_mirror's rhigh resistor: tools/gds_marks.py adds it.
layout:
	@mkdir -p build/layout
	@for b in $(DRAWN); do \
	  rm -f build/layout/$$b.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$b.tcl </dev/null >build/layout/$$b.log 2>&1 \
	    || { grep -i "$$b.tcl\|error" build/layout/$$b.log >&2; exit 1; }; \
	  test -s build/layout/$$b.gds || { echo "make: magic wrote no build/layout/$$b.gds (build/layout/$$b.log)" >&2; exit 1; }; \
	  if [ $$b = bias_mirror ]; then python3 tools/gds_marks.py build/layout/$$b.gds || exit 1; fi; \
	done

# the drawn checks of every drawn block (signoff/BLOCK.toml; the macro's is signoff/macro.toml),
# and LU.b and wide-line spacing on each block's GDS
BLOCK_CONFIGS := $(addprefix signoff/,$(addsuffix .toml,$(CELLS))) signoff/macro.toml

drc: layout
	@status=0; for c in $(BLOCK_CONFIGS); do signoff run $$c --only drc || status=1; done; \
	for b in $(DRAWN); do echo "== $$b"; $(KPYTHON) tools/core_rules.py build/layout/$$b.gds $$b || status=1; done; exit $$status

lvs: netlist layout
	@status=0; for c in $(BLOCK_CONFIGS); do signoff run $$c --only lvs || status=1; done; exit $$status

# extraction of every drawn block; build/extracted/pleat_drive.spice is what every bench simulates
pex: netlist layout
	@status=0; for c in $(BLOCK_CONFIGS); do signoff run $$c --only pex || status=1; done; exit $$status
	signoff extract $(CONFIG) $(MACRO)

# the core's drawn checks alone (signoff/fvf_core.toml); core-drc also prints LU.b and wide-line spacing
core-drc: layout
	signoff run $(CORE) --only drc
	$(KPYTHON) tools/core_rules.py $(GDS) fvf_core

core-lvs: netlist layout
	signoff run $(CORE) --only lvs

# the core's extraction alone: build/extracted/fvf_core.spice
core-pex: netlist layout
	signoff run $(CORE) --only pex
	signoff extract $(CORE) fvf_core

# the picture of the drawn macro (README, datasheet), its cells named, with a scale bar
layout-png: layout
	@mkdir -p doc/img
	python3 tools/layout_png.py build/layout/$(MACRO).gds doc/img/$(MACRO)_layout.png 1400

# the Python model at each corner: block runs, fits, agreement with the transistors
model: netlist layout
	signoff sim $(CONFIG) model --corner typ,slow,slow_hot,fast --samples 0
	python3 model/table.py build/signoff/pleat_drive.sim.model

# the model's long records at typ (outside CI): the model against transistor spot checks,
# a generated table each under doc/model/ (failed runs recorded in it; the target then fails)
RECORDS := model/records.toml
RUNS    := build/signoff/records.sim

model-thd: netlist layout
	@mkdir -p doc/model
	signoff sim $(RECORDS) model_thd --corner typ --samples 0; \
	  status=$$?; cp $(RUNS).model_thd/spec/model_thd/typ/model_thd.md doc/model/thd.md && exit $$status

model-noise: netlist layout
	@mkdir -p doc/model doc/img
	signoff sim $(RECORDS) model_noise --corner typ --samples 0; \
	  status=$$?; cp $(RUNS).model_noise/spec/model_noise/typ/model_noise.md doc/model/noise.md \
	  && cp $(RUNS).model_noise/spec/model_noise/typ/model_noise.png doc/img/model_noise.png && exit $$status

model-wake-pd: netlist layout
	@mkdir -p doc/model
	signoff sim $(RECORDS) model_wake_pd --corner typ --samples 0; \
	  status=$$?; cp $(RUNS).model_wake_pd/spec/model_wake_pd/typ/model_wake_pd.md doc/model/wake_pd.md && exit $$status

# doc/datasheet.md and doc/img/*.png from the last sign-off runs of both
# configurations (make signoff, signoff run signoff/fvf_core.toml) and the
# comparison decks bench/port/*.sp, which it runs (~1 min of CPU)
datasheet: netlist
	python3 tools/datasheet.py

clean:
	rm -rf build
