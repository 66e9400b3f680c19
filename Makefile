export PDK ?= sky130A
CELLS := papwell_detector papwell_bigfet papwell_rdiode
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := build/home

.PHONY: all netlists signoff test pytest hbm-corners parasitics plots clean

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

# stand-in for hbm_pos_peak and hbm_neg_peak, which the full run refuses (see signoff/pending):
# every corner must report both rows met
CORNERS := tt ss_cold ss_hot ff_hot
hbm-corners: netlists
	@for corner in $(CORNERS); do \
	  signoff sim signoff/papwell.toml hbm_pos hbm_neg --corner $$corner --out build/hbm_corners/$$corner \
	    > build/hbm_corners.$$corner.log 2>&1 || { cat build/hbm_corners.$$corner.log; exit 1; }; \
	  grep -E '^(hbm_pos|hbm_neg) |^row hbm_(pos|neg)_peak' build/hbm_corners.$$corner.log; \
	  test $$(grep -cE '^row hbm_(pos|neg)_peak, met on the schematic' build/hbm_corners.$$corner.log) -eq 2 || \
	    { echo "hbm-corners: a peak row is not met at $$corner"; exit 1; }; \
	done

test: pytest hbm-corners signoff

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
