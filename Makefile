# ------------------------------------------------------------------------------
# Makefile   pleat-drive: netlists, drawn core, benches, sign-off
# ------------------------------------------------------------------------------

CELLS   := bias_mirror fvf_core cm_inverter wake_precharge pd_clamp
CONFIG  := signoff/pleat_drive.toml
CORE    := signoff/fvf_core.toml
GDS     := build/layout/fvf_core.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KPYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER  ?= typ
TEMP    ?=
NETLIST := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

# --at temp=... only when TEMP is given; otherwise the corner's own temperature
AT := $(if $(strip $(TEMP)),--at temp=$(TEMP),)

.PHONY: all netlist layout layout-png typ wake signoff test pytest cell-checks crossings clean core-drc core-lvs core-pex model model-thd model-noise model-wake-pd datasheet

all: netlist

# xschem leaf cells -> build/netlist/CELL.spice (.subckt in the symbol's port order)
netlist: $(NETLIST)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist $<
	@test -s $@ || { echo "make: xschem wrote no netlist for $*" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "make: $@ has no .subckt $*" >&2; exit 1; }

# the whole buffer at typical: the 1.2 -> 2.4 -> 1.2 V gate step (slew and overshoot)
typ: netlist layout
	signoff sim $(CONFIG) step --corner typ --at servo=0 --samples 0

# enable edge from power-down, gate parked at VDD: time to settle within 20 mV, vg = 1.2 and 2.4 V
wake: netlist layout
	signoff sim $(CONFIG) wake --corner $(CORNER) $(AT) --samples 0

# the whole sign-off; only SIGNOFF PASS is signed off
signoff: netlist layout
	signoff run $(CONFIG)

# the leaf cells' own check decks (bench/cells/*_check.sp) at typ; they print their figures
cell-checks: netlist
	@mkdir -p build/cells
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cells/
	python3 tools/crossings.py --corner-file typ build/cells/corner.spice
	ln -sfn ../../build build/cells/build
	ln -sfn ../../bench build/cells/bench
	for d in bench/cells/*_check.sp; do echo "== $$d"; (cd build/cells && PDK=ihp-sg13g2 ngspice -b $$d) | grep -E '^[a-z_0-9]+ += ' || exit 1; done

# each block's check deck once at each crossing of the specification's ranges
# (outside CI): writes doc/crossings.md
crossings: netlist
	python3 tools/crossings.py

# the project's own tests of its measurement and log code
pytest:
	python3 -m pytest -q tests

# the README's test command: netlists, the drawn core, own tests, both sign-offs,
# then the datasheet from their runs
test: netlist layout pytest
	signoff run $(CORE)
	signoff run $(CONFIG)
	python3 tools/datasheet.py

# the drawn core: layout/fvf_core.tcl in Magic -> build/layout/fvf_core.gds (always redrawn: 1 s)
layout:
	@mkdir -p build/layout
	@rm -f $(GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fvf_core.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || { grep -i "fvf_core.tcl\|error" build/layout/magic.log >&2; exit 1; }
	@test -s $(GDS) || { echo "make: magic wrote no $(GDS) (build/layout/magic.log)" >&2; exit 1; }

# the core's drawn checks (signoff/fvf_core.toml); core-drc also prints LU.b and wide-line spacing
core-drc: layout
	signoff run $(CORE) --only drc
	$(KPYTHON) tools/core_rules.py $(GDS) fvf_core

core-lvs: netlist layout
	signoff run $(CORE) --only lvs

# extraction for the benches: build/extracted/fvf_core.spice
core-pex: netlist layout
	signoff run $(CORE) --only pex
	signoff extract $(CONFIG) fvf_core

# the datasheet's picture of the drawn core
layout-png: layout
	@mkdir -p doc/img
	$(KPYTHON) tools/layout_png.py $(GDS) doc/img/fvf_core_layout.png 1200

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
