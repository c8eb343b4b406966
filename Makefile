CORNER ?= tt
LEAVES := csa_core bias_gen disc trim_dac injector
LOGIC_BENCHES := bins reset flow
BENCHES := gain stability noise baseline tot tot_code3 startup startup_code3 startup_mismatch early_hits bypass_hits release_hits trim model power injector leak_step channel $(LOGIC_BENCHES)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
LOGIC := build/logic/cestot_logic_cosim.so
CHANNEL_INPUTS := build/channel/stimulus.txt build/channel/hits.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# every simulation of the channel runs the extracted core, so it needs the layout
SIMULATION_INPUTS := netlists logic layout $(CHANNEL_INPUTS)

export TMPDIR := /tmp

RUN ?= build/signoff/cestot
PLOTS := tot_curve.png noise_spectrum.png startup_curve.png channel_hit.png
STARTUP_SWEEP := build/signoff/startup_curve.sim.startup_sweep/spec/startup_sweep/tt/sweep.txt

CROSSINGS := ff_low_supply ss_hot ss_fast_passives ff_slow_passives ff_cold
CROSSING_BENCHES := gain power startup tot injector release_hits

MODEL_CORNERS := tt ss ff
MODEL_PARAMETERS := $(MODEL_CORNERS:%=build/records/model_%.spice)

.PHONY: all netlists logic layout layout-picture logic-test scripts-test datasheet plots startup-curve test corners crossings model-curve pileup $(BENCHES) clean

all: $(SIMULATION_INPUTS)
	signoff sim signoff/cestot.toml channel --corner tt
	@grep -h '^note: bins' build/signoff/cestot.sim.channel/spec/channel/tt/post.log

netlists: $(NETLISTS)

# xschem wants a writable ~/.xschem, so each run gets one inside build
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^.subckt $*' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# the script takes seconds, so it always runs; magic exits 0 on a script error, hence the check
layout:
	@mkdir -p build/layout
	rm -f build/layout/csa_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/csa_core.tcl </dev/null
	@test -f build/layout/csa_core.gds || { echo "magic wrote no build/layout/csa_core.gds"; exit 1; }

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/csa_core.gds doc/csa_core_layout.png

logic: $(LOGIC)

# vlnggen names the library after its first .v argument, so the wrapper goes in through a link
$(LOGIC): rtl/cestot_logic.sv rtl/cestot_logic_cosim.sv
	@mkdir -p $(@D)
	ln -sf $(CURDIR)/rtl/cestot_logic_cosim.sv $(@D)/cestot_logic_cosim.v
	cd $(@D) && ngspice vlnggen -- --top-module cestot_logic_cosim cestot_logic_cosim.v $(CURDIR)/rtl/cestot_logic.sv
	@test -f $@ || { echo "vlnggen wrote no $@"; exit 1; }

logic-test:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/readout_tb.vvp rtl/cestot_logic.sv tests/logic/readout_tb.sv
	vvp -n build/logic/readout_tb.vvp

$(CHANNEL_INPUTS) &: scripts/channel_inputs.tcl scripts/channel.tcl
	tclsh scripts/channel_inputs.tcl build/channel

scripts-test:
	tclsh tests/all.tcl

$(filter-out $(LOGIC_BENCHES),$(BENCHES)): $(SIMULATION_INPUTS)
	signoff sim signoff/cestot.toml $@ --corner $(CORNER)

$(LOGIC_BENCHES): logic
	signoff sim signoff/cestot.toml $@ --corner tt

# the logic's benches have no corner of the channel, so they run once
corners: $(SIMULATION_INPUTS)
	for bench in $(filter-out $(LOGIC_BENCHES),$(BENCHES)); do for corner in tt ss ff; do \
	    signoff sim signoff/cestot.toml $$bench --corner $$corner || exit 1; done; done

# each block's shortest bench and the release_hits bench once at each crossing; a bench's
# corners run in turn because signoff sim keeps one folder a bench
crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	@grep -h -v '^Not a sign-off' $^

build/crossings/%.log: $(SIMULATION_INPUTS)
	@mkdir -p $(@D)
	@rm -f $@
	for corner in $(CROSSINGS); do \
	    signoff sim bench/crossings.toml $* --corner $$corner >> $@.part 2>&1 || status=1; done; \
	mv $@.part $@; exit $${status:-0}

test: $(SIMULATION_INPUTS) logic-test scripts-test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# model parameters from the model bench, one corner after another because the bench keeps one folder
$(MODEL_PARAMETERS) &: netlists layout
	@mkdir -p build/records
	for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/cestot.toml model --corner $$corner || exit 1; \
	    cp build/signoff/cestot.sim.model/spec/model/$$corner/model_parameters.spice build/records/model_$$corner.spice; done

model-curve: $(MODEL_PARAMETERS)
	tclsh bench/model_records.tcl curve build/records $(foreach corner,$(MODEL_CORNERS),$(corner)=build/records/model_$(corner).spice)
	cp build/records/tot_curve_model.png doc/

pileup: $(MODEL_PARAMETERS)
	tclsh bench/model_records.tcl pileup build/records tt=build/records/model_tt.spice
	cp build/records/pileup.png doc/

# every grid point from arming to 12 us at tt, where the signoff bench only bisects; the table is
# kept in doc/ with the commit it ran on, because the sweep takes about 6 core-minutes
startup-curve: netlists layout
	@mkdir -p build
	echo "$$(git rev-parse --short HEAD) $$(git status --porcelain --untracked-files=no | grep -q . && echo modified || echo clean)" > build/startup_curve.commit
	signoff sim bench/startup_curve.toml startup_sweep --corner tt
	read commit tree < build/startup_curve.commit && \
	{ echo "# signoff sim bench/startup_curve.toml startup_sweep --corner tt on commit $$commit, working tree $$tree"; \
	  cat $(STARTUP_SWEEP); } > doc/startup_curve.txt

# RUN is the folder of a whole signoff run; COMMIT and TREE name its commit where it is a copy
datasheet:
	tclsh scripts/datasheet.tcl $(if $(COMMIT),-commit $(COMMIT)) $(if $(TREE),-tree $(TREE)) \
	    -readme README.md $(RUN)/spec doc/datasheet.md

plots:
	@mkdir -p build/plots
	tclsh scripts/plots.tcl $(RUN)/spec build/plots doc/startup_curve.txt
	cp $(PLOTS:%=build/plots/%) doc/

clean:
	rm -rf build
