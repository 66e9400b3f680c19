export PDK ?= sky130A
CELLS := papwell_detector papwell_bigfet papwell_rdiode papwell_paddiodes
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM_HOME := build/home
LEAVES := papwell_detector papwell_bigfet papwell_rdiode
DRAWN := $(LEAVES) papwell_paddiodes papwell_clamp
HARD := papwell_clamp papwell_paddiodes
SIMULATED := papwell_detector papwell_rdiode papwell_paddiodes
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIGS := papwell_bigfet papwell_detector papwell_rdiode papwell_paddiodes papwell_clamp papwell
PYTHON_EXE ?= python3

.PHONY: all netlists layout signoff test pytest gate-load parasitics crossings kitclamp clamp-ramp powerup-ramp pad-bus points curves plots side-runs clean

all: netlists layout

netlists: $(NETLISTS)

layout: $(DRAWN:%=build/gds/%.gds) $(HARD:%=build/lef/%.lef) $(SIMULATED:%=build/sim/%.spice) build/sim/papwell_clamp.spice \
  build/sim/papwell_paddiodes_sidewalls.spice

# xschem needs its own folder under HOME, and keeps undo in memory so parallel runs never collide
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory; set netlist_dir $(abspath build/xschem)' $<
	@test -s $@

# each layout script writes its GDS into the folder it runs in, and a hard cell its LEF into build/lef
build/gds/%.gds: layout/%.tcl layout/abstract.tcl
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s $@

$(HARD:%=build/lef/%.lef): build/lef/%.lef: build/gds/%.gds
	@test -s $@ || { echo "$@ missing: rerun make -B $<" >&2; exit 1; }

# the assembled cell reads the leaves' GDS from the same folder
build/gds/papwell_clamp.gds: $(LEAVES:%=build/gds/%.gds)

# the drawn detector, reverse diode and pad diodes are simulated from Magic's netlist with the
# schematic's diode settings, because Magic's own diode lines stall ngspice. The extraction runs
# with sim empty, since signoff refuses a configuration whose own netlist does not exist yet.
$(SIMULATED:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract -D sim= signoff/$*.toml $*

build/extracted/papwell_bigfet.spice: build/gds/papwell_bigfet.gds build/xschem/papwell_bigfet.spice signoff/papwell_bigfet.toml
	signoff extract signoff/papwell_bigfet.toml papwell_bigfet

build/extracted/papwell_clamp.spice: build/gds/papwell_clamp.gds spice/papwell_clamp.spice $(LEAVES:%=build/xschem/%.spice) signoff/papwell_clamp.toml
	signoff extract -D sim= signoff/papwell_clamp.toml papwell_clamp

$(SIMULATED:%=build/sim/%.spice): build/sim/%.spice: build/extracted/%.spice build/xschem/%.spice layout/diode_settings.py
	@mkdir -p build/sim
	python3 layout/diode_settings.py build/xschem/$*.spice $< > $@.tmp
	mv $@.tmp $@

# the assembled cell's flat netlist holds the diodes of every leaf
build/sim/papwell_clamp.spice: build/extracted/papwell_clamp.spice $(LEAVES:%=build/xschem/%.spice) layout/diode_settings.py
	@mkdir -p build/sim
	python3 layout/diode_settings.py $(LEAVES:%=build/xschem/%.spice) $< > $@.tmp
	mv $@.tmp $@

# the pad diodes' drawn perimeters, which the simulated netlist leaves out, for the capacitance bench
build/sim/papwell_paddiodes_sidewalls.spice: build/extracted/papwell_paddiodes.spice layout/diode_settings.py
	@mkdir -p build/sim
	python3 layout/diode_settings.py --sidewalls $< > $@.tmp
	mv $@.tmp $@

# every configuration runs, and the target fails if any of them fails
signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

# the leaf-level decks carry the GATE route's load from the assembled extraction, which must stay true of it
gate-load: build/sim/papwell_clamp.spice build/extracted/papwell_bigfet.spice build/sim/papwell_detector.spice
	python3 layout/gate_load.py --check benches/papwell_clamp_leaves.spice $^

test: pytest gate-load signoff

clean:
	rm -rf build

# side bench outside CI: the kit's bipolars in place of D_P at ss_cold
parasitics: netlists
	bash benches/parasitics/run.sh build/parasitics

# crossings of process, supply, temperature and passives that the locked corners leave out, outside CI
crossings: netlists layout
	bash benches/crossings/run.sh build/crossings

# the timer well at its lowest capacitance and the deep n-well path under -2 kV, outside CI
side-runs: netlists layout
	bash benches/sideruns/run.sh build/sideruns
	cp build/sideruns/side_runs.md doc/side_runs.md

# the 10 ns ramp on the assembled cell beside its leaves, outside CI
clamp-ramp: netlists layout
	bash benches/sideruns/clamp.sh build/clamp_ramp

# the kit's own 1.8 V rail clamp on Papwell's benches, outside CI
kitclamp: netlists layout
	bash benches/kitclamp/run.sh build/kitclamp

# shortest power-up ramp within the specification's current at each locked corner, outside CI
powerup-ramp: netlists layout
	bash benches/sweeps/powerup_ramp.sh build/sweeps/powerup

# largest pad-ring bus per rail that holds the pad's zap modes through the clamp, outside CI
pad-bus: netlists layout
	bash benches/sweeps/pad_bus.sh build/sweeps/pad_bus/runs

# transistor points of the datasheet curves at tt, outside CI
points: netlists layout
	bash benches/sweeps/points.sh build/sweeps/points

# the model's datasheet curves over temperature at tt, with the transistor points of the same run
curves: netlists layout
	signoff sim benches/curves/curves.toml model_curves --corner tt_minus40,tt_0,tt,tt_55,tt_85 \
	  --samples 0 -j 2 --out build/curves/model
	bash benches/sweeps/points.sh build/curves/points
	python3 -m model.curves plot --runs build/curves/model --points build/curves/points/transistor_points.csv \
	  --images doc/img --table doc/curves.md --command "make curves"

# datasheet plots, from one run of each bench they show
plots: netlists layout
	signoff sim signoff/papwell.toml ramp --corner ss_cold --out build/plots/ramp_ss_cold
	signoff sim signoff/papwell.toml ramp --corner ff_hot --out build/plots/ramp_ff_hot
	signoff sim signoff/papwell.toml hbm_pos --corner tt --out build/plots/hbm_pos_tt
	signoff sim signoff/papwell.toml model --corner tt --out build/plots/model_tt
	python3 doc/plots.py
	$(PYTHON_EXE) doc/layout_plots.py $(DRAWN)
