export PDK ?= sky130A
CELLS := papwell_detector papwell_bigfet papwell_rdiode
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := build/home

.PHONY: all netlists signoff test pytest parasitics plots clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and keeps undo in memory so parallel runs never collide
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(abspath build/xschem)' $<
	@test -s $@

signoff: netlists
	signoff run signoff/papwell.toml

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

test: pytest signoff

clean:
	rm -rf build

# side bench outside CI: the kit's bipolars in place of D_P at ss_cold
parasitics: netlists
	bash benches/parasitics/run.sh build/parasitics

# datasheet plots, from one run of each bench they show
plots: netlists
	signoff sim signoff/papwell.toml ramp --corner ss_cold --out build/plots/ramp_ss_cold
	signoff sim signoff/papwell.toml ramp --corner ff_hot --out build/plots/ramp_ff_hot
	signoff sim signoff/papwell.toml hbm_pos --corner tt --out build/plots/hbm_pos_tt
	python3 doc/plots.py
