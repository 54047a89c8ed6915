CELLS := bias preamp postamp rc_lattice ac_couple tcomp acomp arm_gate wake_timer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/ariel.toml
PYTHON ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist deps layout picture channel pulses nodesets model-fit walk-sweep jitter plots datasheet-table test rtl logic flow signoff clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 10 on an open or undriven net and still writes a netlist, so any non-zero exit fails the build
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice -l build/xschem/$*.log $< || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# the measurement and the tests import these packages
deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@


MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUTS := preamp acomp rc_lattice ac_couple tcomp

# magic writes the generated device cells beside the top cells, named from their parameters, so the blocks
# share them
layout: $(LAYOUTS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s build/layout/$*.gds || { cat build/layout/$*.log; exit 1; }

picture: $(LAYOUTS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.mag layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=build/layout/$*.gds -rd png=$@

channel: netlist layout deps
	signoff sim $(CONFIG) channel --corner tt
	@cat build/signoff/ariel.sim.channel/spec/channel/tt/post.log

pulses: netlist layout deps
	$(PYTHON) -m ariel.pulses

# the operating point's initial guesses for the whole-channel benches, from the tt channel
nodesets: netlist layout deps
	$(PYTHON) -m ariel.nodesets

# the model is fitted afresh at typical for each record; the fit's parameters stay in build/model_tt
MODEL_PARAMETERS := build/model_tt/spec/model_fit/tt/model.json

model-fit: netlist layout deps
	signoff sim corners/model.toml model_fit --corner tt --out build/model_tt
	@test -s $(MODEL_PARAMETERS)

walk-sweep: model-fit
	$(PYTHON) -m ariel.model walk-sweep --parameters $(MODEL_PARAMETERS) --csv doc/walk_sweep.csv \
	  --png doc/walk_sweep.png --command "make walk-sweep"

jitter: model-fit
	$(PYTHON) -m ariel.model jitter --parameters $(MODEL_PARAMETERS) --csv doc/jitter.csv \
	  --png doc/jitter.png --command "make jitter"

# the datasheet's plots, from fresh runs at tt and the model's walk record
PLOTS := build/plots

plots: walk-sweep jitter picture
	@# signoff sim exits 1 on a missed row (input_noise); ariel.plots fails on any missing record
	signoff sim $(CONFIG) preamp_ac noise wake model --corner tt -j 4 --out $(PLOTS) || true
	$(PYTHON) -m ariel.plots $(PLOTS)/spec doc/walk_sweep.csv doc/plots

# the datasheet's electrical table, from the values of a whole sign-off run in build/signoff; RUN names it
datasheet-table: deps
	@test -n "$(RUN)" || { echo "name the run: make datasheet-table RUN='...'"; exit 1; }
	$(PYTHON) -m ariel.datasheet --run "$(RUN)" \
	  $(foreach name,ariel preamp tcomp acomp rc_lattice ac_couple,signoff/$(name).toml=build/signoff/$(name)/spec/values.csv)

test: netlist deps
	$(PYTHON) -m pytest -q tests

# the controller's testbench and reset test, and the image that the sequence bench runs in ngspice
# through d_cosim
CONTROLLER := rtl/ariel_ctrl.sv
LOGIC_BENCHES := ariel_ctrl_tb ariel_ctrl_reset_tb

rtl: $(LOGIC_BENCHES:%=build/logic/%.vvp) build/rtl/sequence.vvp

build/logic/%.vvp: benches/logic/%.sv $(CONTROLLER)
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $(CONTROLLER) $<

build/rtl/sequence.vvp: benches/sequence_top.sv $(CONTROLLER)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s sequence_top -o $@ benches/sequence_top.sv $(CONTROLLER)

logic:
	sh benches/logic/run.sh

flow:
	sh flow/run.sh

signoff: netlist deps rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
