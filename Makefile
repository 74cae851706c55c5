# alpine-gather build and test targets

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORNER ?= tt

.PHONY: all setup netlist test pytest signoff sim ron perturb clean

all: netlist

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(HOME)/.xschem

# xschem netlists, one subcircuit a cell
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath build/netlist) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $*.sch
	@grep -qi '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the whole test: measurement tests, then every sign-off configuration
test: setup netlist
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

signoff:
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  $(PYTHON) measure/bench_times.py build/signoff/$$name; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# the main job: the whole circuit from the bench cell at 300 lux
sim: setup netlist
	signoff sim signoff/alpine_gather.toml main --corner $(CORNER) --samples 0
	@mkdir -p doc/plots
	cp build/signoff/alpine_gather.sim.main/spec/main/$(CORNER)/main.png doc/plots/main_$(CORNER).png
	@echo "plot: doc/plots/main_$(CORNER).png"

# switch on-resistance over the cell range, recorded outside CI
ron: netlist
	signoff sim signoff/alpine_gather.toml ron --corner $(CORNER) --samples 0

# perturbed copies of the whole-core decks at one corner, recorded outside CI
PERTURB_CELLS := "ag_bias", "ag_comp", "ag_osc", "ag_nov", "ag_ls", "ag_drv", "ag_sw", "ag_capbank"
perturb: setup netlist
	@mkdir -p build/dev
	@printf '%s\n' 'include = "signoff/alpine_gather.toml"' 'name = "perturb"' '' '[[bench]]' \
	  'name = "perturb"' 'command = "python3 benches/perturb.py"' \
	  'cell = [$(PERTURB_CELLS)]' 'minutes = 240' > build/dev/perturb.toml
	signoff sim build/dev/perturb.toml perturb --corner $(CORNER) --samples 0

clean:
	rm -rf build
