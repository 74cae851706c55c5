# alpine-gather build and test targets

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
# Python packages go into a virtual environment under build/, since the system Python may be
# externally managed; its bin comes first on PATH, so the benches' python3 is the same one
VENV := $(abspath build/venv)
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/ag_*.tcl))
CORNER ?= tt

.PHONY: all setup netlist layout synth cosim flow plots curves test pytest signoff sim ron perturb crossings clean

all: netlist

setup: build/venv/installed
	@mkdir -p $(HOME)/.xschem

build/venv/installed: requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# xschem netlists, one subcircuit a cell
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath build/netlist) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# drawn cells: each script places kit devices and wires them, run from build/layout
layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f build/layout/$*.mag build/layout/$*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1 </dev/null
	@test -s $@ -a -s build/layout/$*.gds || { echo "layout/$*.tcl wrote no $@ or GDS (see build/layout/$*.log)"; exit 1; }

# the search's gate-level netlist from the flow's own synthesis step, for ag_top
synth: build/synth/ag_search.v

build/synth/ag_search.v: rtl/ag_search.sv $(wildcard flow/*)
	rm -rf build/synth
	flow/run.sh build/synth/orfs synth
	cp build/synth/orfs/results/ihp-sg13g2/ag_search/base/1_2_yosys.v $@

# gate-level search for ag_top in Icarus: the flow's synthesis, or another netlist given as
# SEARCH_NETLIST=...; the image is rebuilt on every call, since that path can change
SEARCH_NETLIST ?= build/synth/ag_search.v
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

cosim: $(SEARCH_NETLIST) build/cosim/sg13g2_stdcell.v
	iverilog -g2012 -s ag_search_cosim -o build/cosim/ag_search.vvp tb/ag_search_cosim.v \
	  $(SEARCH_NETLIST) build/cosim/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v

# Icarus cannot compile the kit models' ifnone edge paths, so their specify blocks, which
# hold only zero delays and timing checks, are dropped, and the delayed_* nets that the
# checks would drive are tied to their pins
build/cosim/sg13g2_stdcell.v: $(STDCELL_VERILOG)/sg13g2_stdcell.v
	@mkdir -p build/cosim
	sed -e '/^\s*specify\s*$$/,/^\s*endspecify\s*$$/d' \
	  -e '/^\s*wire delayed_/s/delayed_\([A-Za-z0-9_]*\)/& = \1/g' $< > $@

# the whole OpenROAD flow into build/flow, for looking at the layout outside signoff
flow:
	rm -rf build/flow
	flow/run.sh build/flow

# layout pictures for the datasheet, from the GDS each script writes beside its .mag, with
# the first Python that has KLayout's module; without one, the klayout package goes into
# the virtual environment
KLAYOUT_PYTHON = $(firstword $(foreach python,$(PYTHON_EXE) $(PYTHON) python3,\
  $(shell $(python) -c 'import klayout.db' 2>/dev/null && echo $(python))))
plots: setup layout
	@test -n "$(KLAYOUT_PYTHON)" || $(PYTHON) -m pip install -q klayout
	$(or $(KLAYOUT_PYTHON),$(PYTHON)) layout/plot.py $(notdir $(basename $(LAYOUTS)))

# datasheet curves from the model bench's run at one corner of the last signoff run
curves: setup
	$(PYTHON) doc/plot_curves.py build/signoff/alpine_gather/spec/model/$(CORNER)

# the whole test: measurement tests, then every sign-off configuration
test: setup netlist layout cosim
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

# every configuration into its own log, printed in turn. The whole-core configuration sets
# the run's length and starts first; each drawn cell's configuration waits until the
# whole-core runs, once busy, leave IDLE_CORES cores idle on IDLE_SAMPLES samples in a row
# (five seconds each, measure/wait_idle.py), or until that configuration has ended, then runs
# at nice 10 so that the whole-core runs keep their cores.
# Started beside it at nice 19, they got 1.5% of a core each while it was busy, and ag_nov's
# bench passed its 30-minute time-out in the CI run of f6f2362; their 22 processes also
# crowded its early runs. A configuration that ends without an exit code fails the target.
LEAD_CONFIG := signoff/alpine_gather.toml
IDLE_CORES ?= 3
IDLE_SAMPLES ?= 6
signoff:
	@mkdir -p build/ci; rm -f build/ci/*.rc build/ci/*.time build/ci/*.log build/ci/cpu.json build/ci/done
	@$(PYTHON) measure/cpu_watch.py build/ci/cpu.json & watch=$$!; \
	pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  if [ $$config = $(LEAD_CONFIG) ]; then start=true; level=0; \
	  else start="$(PYTHON) measure/wait_idle.py $(IDLE_CORES) $(IDLE_SAMPLES) build/ci/$(basename $(notdir $(LEAD_CONFIG))).rc"; level=10; fi; \
	  ( $$start && nice -n $$level /usr/bin/time -f '%e %U %S' -o build/ci/$$name.time \
	      signoff run $$config > build/ci/$$name.log 2>&1; echo $$? > build/ci/$$name.rc ) & \
	  pids="$$pids $$!"; \
	done; \
	( ticks=0; while [ ! -e build/ci/done ]; do sleep 5; ticks=$$((ticks + 1)); \
	    [ $$((ticks % 60)) = 0 ] && echo "signoff: $$(ls build/ci/*.rc 2>/dev/null | wc -l) of $(words $(CONFIGS)) configurations done"; \
	  done ) & ticker=$$!; \
	for pid in $$pids; do wait $$pid; done; \
	touch build/ci/done; wait $$ticker; kill -TERM $$watch; wait $$watch; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/ci/$$name.log; \
	  test "$$(cat build/ci/$$name.rc 2>/dev/null)" = 0 || status=1; \
	done; \
	echo "== bench times"; \
	$(PYTHON) measure/bench_times.py --cpu build/ci/cpu.json \
	  $(patsubst signoff/%.toml,--time build/ci/%.time,$(CONFIGS)) \
	  $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# the main job: ag_top from the bench cell at 600 lux in 2x, search held at its reset code
sim: setup netlist cosim
	signoff sim signoff/alpine_gather.toml main --corner $(CORNER) --samples 0
	@mkdir -p doc/plots
	cp build/signoff/alpine_gather.sim.main/spec/main/$(CORNER)/main.png doc/plots/main_$(CORNER).png
	@echo "plot: doc/plots/main_$(CORNER).png"

# switch on-resistance over the cell range, recorded outside CI
ron: netlist
	signoff sim signoff/alpine_gather.toml ron --corner $(CORNER) --samples 0

# perturbed copies of the whole-core decks at one corner, recorded outside CI
PERTURB_CELLS := "ag_bias", "ag_comp", "ag_osc", "ag_nov", "ag_ls", "ag_drv", "ag_sw", "ag_capbank", "ag_lat"
perturb: setup netlist cosim
	@mkdir -p build/dev
	@printf '%s\n' 'include = "signoff/alpine_gather.toml"' 'name = "perturb"' '' '[[bench]]' \
	  'name = "perturb"' 'command = "python3 benches/perturb.py"' \
	  'cell = [$(PERTURB_CELLS)]' 'minutes = 240' > build/dev/perturb.toml
	signoff sim build/dev/perturb.toml perturb --corner $(CORNER) --samples 0

# each block's shortest bench at the crossings of the specification's ranges, recorded outside CI
CROSS_BENCHES ?= startup hyst trip ls osc ron nov_dt drv deadtime
CROSS_CORNERS ?= ss_cold_hi ff_hot_lo ff_hot_wcs ss_cold_bcs
CROSS_CORNER_LINES := \
  '[[corner]]' 'name = "ss_cold_hi"' 'process = "ss"' 'vdd = 1.3' 'temp = -20' \
  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {vsc = 2.4}' '' \
  '[[corner]]' 'name = "ff_hot_lo"' 'process = "ff"' 'vdd = 1.1' 'temp = 85' \
  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {vsc = 2.6}' '' \
  '[[corner]]' 'name = "ff_hot_wcs"' 'process = "ff"' 'vdd = 1.3' 'temp = 85' \
  'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = {vsc = 2.6}' '' \
  '[[corner]]' 'name = "ss_cold_bcs"' 'process = "ss"' 'vdd = 1.1' 'temp = -20' \
  'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = {vsc = 2.4}'
# drawn cells whose own benches run on their extracted layouts, as BENCH:CELL
CROSS_DRAWN := nov_dt:ag_nov drv:ag_drv ls:ag_ls
crossings: setup netlist layout
	@mkdir -p build/dev/crossings
	@printf '%s\n' 'include = "signoff/alpine_gather.toml"' 'name = "crossings"' '' \
	  $(CROSS_CORNER_LINES) > build/dev/crossings.toml
	@signoff validate build/dev/crossings.toml
	@for pair in $(CROSS_DRAWN); do \
	  cell=$${pair#*:}; \
	  printf '%s\n' "include = \"signoff/$$cell.toml\"" "name = \"crossings_$$cell\"" '' \
	    $(CROSS_CORNER_LINES) > build/dev/crossings_$$cell.toml; \
	  signoff validate build/dev/crossings_$$cell.toml || exit 1; \
	done
	@for bench in $(CROSS_BENCHES); do \
	  config=build/dev/crossings.toml; \
	  for pair in $(CROSS_DRAWN); do \
	    test "$${pair%%:*}" = $$bench && config=build/dev/crossings_$${pair#*:}.toml; \
	  done; \
	  ( for corner in $(CROSS_CORNERS); do \
	      signoff sim $$config $$bench --corner $$corner --samples 0 \
	        > build/dev/crossings/$${bench}_$$corner.log 2>&1 || echo "$$bench $$corner: exit $$?"; \
	      tail -n 3 build/dev/crossings/$${bench}_$$corner.log | head -n 1; \
	    done ) & \
	done; wait

clean:
	rm -rf build
