# didtia build, simulation and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELLS := rgc_core postamp offset_loop test_dac bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)

CORNER ?= mos_tt
VDD ?= 1.2
TEMP ?= 27
RES ?= res_typ
CAP ?= cap_typ
BENCH ?= ac

.PHONY: all netlists logic sim eye testmode model eye-long flow datasheet unit signoff test clean

all: netlists logic layout

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(SCHEMATICS)
	@mkdir -p build/netlist $(HOME)/.xschem
	rm -f $@
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o ../build/netlist -N $*.spice $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# LOGIC
logic: build/logic/sequencer.spice

build/logic/sequencer.v: rtl/sequencer.sv scripts/synth.tcl
	@mkdir -p build/logic
	SEQUENCER_NETLIST=$@ yosys -q -l build/logic/synth.log -c scripts/synth.tcl

build/logic/sequencer.spice: build/logic/sequencer.v scripts/gates_to_spice.tcl
	tclsh scripts/gates_to_spice.tcl $< $(STDCELL_SPICE) $@

# SIMULATION
# Drawn cells run extracted, as in sign-off, unless VIEW=schematic.
DRAWN := rgc_core postamp
VIEW ?= extracted
ifeq ($(filter $(VIEW),extracted schematic),)
$(error VIEW must be extracted or schematic, not $(VIEW))
endif
SIM_EXTRACTED := $(if $(filter extracted,$(VIEW)),$(DRAWN))

sim: all $(SIM_EXTRACTED:%=build/extracted/%.spice)
	DIDTIA_EXTRACTED="$(SIM_EXTRACTED)" tclsh scripts/sim.tcl $(BENCH) $(CORNER) $(VDD) $(TEMP) $(RES) $(CAP)

eye: all $(SIM_EXTRACTED:%=build/extracted/%.spice)
	DIDTIA_EXTRACTED="$(SIM_EXTRACTED)" tclsh scripts/sim.tcl eye $(CORNER) $(VDD) $(TEMP) $(RES) $(CAP)

build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice
	signoff extract signoff/$*.toml $*

# MODEL
# make model takes the signoff corners (tt, ss_cold, ss_hot, ff_cold); the default mos_tt of make sim
# reads as tt.
MODEL_CORNER = $(patsubst mos_%,%,$(CORNER))

model: all
	signoff sim signoff/didtia.toml model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)

eye-long: all
	signoff sim signoff/didtia.toml model --corner tt --out build/eye-long/fit
	tclsh scripts/model.tcl eye-long build/eye-long/fit/spec/model/tt build/eye-long

testmode: logic
	@mkdir -p build/icarus
	iverilog -g2012 -Wall -o build/icarus/sequencer_tb.vvp rtl/sequencer.sv tb/sequencer_tb.sv
	vvp -n build/icarus/sequencer_tb.vvp

# FLOW
flow:
	tclsh flow/flow.tcl

# CHECKS
unit:
	tclsh tests/run.tcl

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: all unit testmode signoff

clean:
	rm -rf build

# LAYOUT
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout drc lvs pex layout-png

LAYOUT_CONFIGS := signoff/rgc_core.toml signoff/postamp.toml

layout: build/layout/rgc_core.gds build/layout/postamp.gds

# Each drawn cell must pass Magic's DRC and keep every part of its N+ active within 20 um of a
# substrate tie (LU.b), which the kit's deck checks only shape by shape.
build/layout/rgc_core.gds: layout/rgc_core.tcl layout/draw.tcl layout/extblock.py layout/tie_reach.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rgc_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q "DRC errors in Magic: 0" build/layout/magic.log || { grep "DRC errors" build/layout/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@
	$(PYTHON_EXE) layout/tie_reach.py $@ || { rm -f $@; exit 1; }

# The core's script clears every GDS in build/layout, so postamp is drawn after it.
build/layout/postamp.gds: layout/postamp.tcl layout/draw.tcl layout/extblock.py layout/tie_reach.py \
		build/layout/rgc_core.gds
	@mkdir -p build/layout/postamp
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/postamp.tcl > build/layout/postamp/magic.log 2>&1 || { tail -20 build/layout/postamp/magic.log; exit 1; }
	@grep -q "DRC errors in Magic: 0" build/layout/postamp/magic.log || { grep "DRC errors" build/layout/postamp/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@
	$(PYTHON_EXE) layout/tie_reach.py $@ || { rm -f $@; exit 1; }

drc: all layout
	for config in $(LAYOUT_CONFIGS); do signoff run $$config --only drc -j 1 || exit 1; done

lvs: all layout
	for config in $(LAYOUT_CONFIGS); do signoff run $$config --only lvs || exit 1; done

pex: all layout $(DRAWN:%=build/extracted/%.spice)
	DIDTIA_EXTRACTED="$(DRAWN)" DIDTIA_RUNS=build/pex/sim tclsh scripts/sim.tcl ac mos_tt 1.2 27 res_typ cap_typ

layout-png: doc/rgc_core.png doc/postamp.png

doc/rgc_core.png: build/layout/rgc_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

doc/postamp.png: build/layout/postamp.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# DATASHEET
DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := tt ss_cold ss_hot ff_cold
# eye first, since it is the longest run
# A run named BENCH-CPD_CORNER is in range high with that photodiode (ac-1p0_tt: 1.0 pF).
DATASHEET_RANGE := $(foreach cpd,0p6 1p0,$(DATASHEET_CORNERS:%=ac-$(cpd)_%) $(DATASHEET_CORNERS:%=psr-$(cpd)_%))
DATASHEET_BENCHES := eye_tt noise_tt $(DATASHEET_CORNERS:%=ac_%) $(DATASHEET_CORNERS:%=psr_%) $(DATASHEET_RANGE)
DATASHEET_PLOTS := doc/transimpedance.png doc/transimpedance_range.png doc/noise.png doc/eye.png doc/supply_rejection.png
DATASHEET_COMMIT := $(or $(shell git rev-parse --short HEAD 2>/dev/null),no commit)$(shell git diff --quiet HEAD -- benches spice xschem layout rtl scripts signoff 2>/dev/null || echo ' with local changes')

.PHONY: datasheet datasheet-runs

datasheet: all
	command -v gnuplot >/dev/null || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends gnuplot-nox; }
	rm -rf $(DATASHEET_RUNS)
	$(MAKE) -j4 datasheet-runs
	@for run in $(DATASHEET_BENCHES); do tail -n +2 $(DATASHEET_RUNS)/$$run/spec/values.csv; done
	gnuplot -e "runs='$(DATASHEET_RUNS)'; run='make datasheet, signoff sim on $(DATASHEET_COMMIT)'" doc/datasheet.gp
	$(MAKE) layout-png
	@ls -l $(DATASHEET_PLOTS) doc/rgc_core.png doc/postamp.png

datasheet-runs: $(DATASHEET_BENCHES:%=$(DATASHEET_RUNS)/%/done)

# Each run has its own --out, because two runs of one bench at once would share a folder.
# With --at, signoff sim judges every row at the forced point, so the rows of the normal range
# fail there and its exit status says nothing; a range run must print its figures instead.
$(DATASHEET_RUNS)/%/done:
	@mkdir -p $(DATASHEET_RUNS)
	run=$*; head=$${run%%_*}; range=; \
	case $$head in *-*) range="--at range=1 --at cpd=$$(echo $${head#*-} | tr p .)p";; esac; \
	signoff sim signoff/didtia.toml $${head%%-*} --corner $${run#*_} $$range --out $(@D) -j 1 > $(@D).log 2>&1 \
		|| { [ -n "$$range" ] && grep -q "^$${head%%-*} $${run#*_} cpd=" $(@D).log; } || { cat $(@D).log; exit 1; }
	@cat $(@D).log
	touch $@
