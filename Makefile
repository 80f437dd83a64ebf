# dawn-trim build and run targets

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/dawn_trim.toml
CORNERS := tt ss_hot ss_cold ff_cold
CORNER_LIST := tt,ss_hot,ss_cold,ff_cold

LEAVES := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))
STIMULUS := build/stim/channel.spice build/stim/power.spice build/stim/nosig.spice
COSIM := build/cosim/dt_trim_cosim.vvp
DRAWN := $(filter-out shapes rows plot,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))
LEAF_CONFIGS := $(filter-out signoff/dawn_trim.toml signoff/dt_core.toml,$(filter-out %.limits.toml,$(CONFIGS)))

.PHONY: all netlists stimulus cosim build tcl-tests logic-sim logic-synth signoff test typ corners crossed mc layout core cells layout-png model trim trim-seeds agree-ends drift-symbols flow logic-cases plots datasheet clean

all: build

build: netlists stimulus cosim $(LAYOUTS)

# NETLISTS
# xschem comments out the top cell's .subckt and .ends lines, so they are restored for the
# hand-written levels above. HOME is kept inside build/ because xschem needs a ~/.xschem.
netlists: $(NETLISTS) build/netlist/dt_core.spice

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o build/netlist -N $*.raw.spice $< >build/netlist/$*.xschem.log 2>&1
	@test -s build/netlist/$*.raw.spice || { echo "xschem wrote no netlist for $<"; cat build/netlist/$*.xschem.log; exit 1; }
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice >$@
	@grep -q '^\.subckt $* ' $@ || { echo "$@ defines no subcircuit $*"; exit 1; }

# dt_core as one file with its leaves, for its own configuration
build/netlist/dt_core.spice: spice/dt_core.spice build/netlist/dt_bias.spice build/netlist/dt_isink.spice build/netlist/dt_vga.spice
	cat $^ >$@

# STIMULUS
stimulus: $(STIMULUS)

$(STIMULUS) &: scripts/make_stimulus.tcl scripts/stimulus.tcl scripts/codes.tcl
	tclsh scripts/make_stimulus.tcl build/stim

# TRIM LOGIC FOR D_COSIM
cosim: $(COSIM)

$(COSIM): rtl/dt_trim.sv rtl/dt_trim_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s dt_trim_cosim -o $@ rtl/dt_trim_cosim.sv rtl/dt_trim.sv

# LAYOUT
# Every cell that layout/ draws. Magic waits for commands after an error in its script, so its input
# is closed. The script removes the old GDS first, so a run that stops early leaves none.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/shapes.tcl layout/rows.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see build/layout/$*.log"; grep -m5 -i error build/layout/$*.log; exit 1; }

# dt_core signed off as drawn, then the VGA benches of the main configuration
core: build
	signoff run signoff/dt_core.toml
	signoff sim $(MAIN) vga_dc vga_ac --out build/core_vga

# Every drawn leaf signed off in its own configuration
cells: build
	@status=0; for config in $(LEAF_CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# A picture of each drawn cell in doc/. Magic needs a display for its layer styles: Debian's xvfb
# provides one.
layout-png: layout
	@for cell in $(DRAWN); do \
	  rm -f doc/$${cell}_layout.png; \
	  CELL=$$cell xvfb-run -a magic -d X11 -noconsole -rcfile $(MAGICRC) layout/plot.tcl </dev/null >build/layout/plot_$$cell.log 2>&1; \
	  test -s doc/$${cell}_layout.png || { echo "magic wrote no doc/$${cell}_layout.png; see build/layout/plot_$$cell.log"; exit 1; }; \
	done

# TESTS
tcl-tests:
	tclsh tests/run_tcl_tests.tcl

logic-sim:
	@mkdir -p build/logic
	iverilog -g2012 -Wall -s dt_trim_tb -o build/logic/dt_trim_tb.vvp rtl/dt_trim.sv tb/dt_trim_tb.sv
	cd build/logic && vvp -n dt_trim_tb.vvp

# read_slang turns an incomplete always_comb into a loop rather than a latch, so check stops on both.
logic-synth:
	yosys -q -p 'read_slang rtl/dt_trim.sv; synth -top dt_trim; check -assert; select -assert-none t:$$_DLATCH*'

# Parameter sets of the logic bench, committed in tests/cases/logic
logic-cases:
	tclsh scripts/logic_cases.tcl tests/cases/logic

# Stock OpenROAD flow of dt_trim in build/flow: routing and DRC violations, and slack at the slow and
# fast corners with the derate.
flow:
	tclsh flow/dt_trim/run.tcl

# DATASHEET
# Drawn from the last whole signoff runs, never from design runs. make plots fails, and leaves no
# picture, for a plot whose data the run does not hold.
plots:
	tclsh scripts/plots.tcl build/signoff/dawn_trim doc

datasheet: plots
	tclsh scripts/datasheet.tcl build/signoff/dawn_trim build/signoff/dt_core doc/datasheet.rst

# Every configuration is run whole; signoff/pending lists what is not met yet. The configurations run
# side by side, because the main one ends on its channel decks while most cores stand idle; each
# log is printed whole once all have ended.
signoff: build
	@mkdir -p build/logs; pids=(); for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config >build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# The datasheet is written from the run that make signoff leaves, so a run that cannot feed it fails.
test: build tcl-tests logic-sim logic-synth signoff
	$(MAKE) --no-print-directory datasheet

# RUNS WHILE DESIGNING
typ: build
	signoff sim $(MAIN) channel --corner tt

corners: build
	@for corner in $(CORNERS); do \
	  signoff sim $(MAIN) channel --corner $$corner --out build/signoff/channel_$$corner || exit 1; \
	done

# Each block's shortest bench at the crossed corners, then the channel at the two with the least
# margin; design runs, recorded in doc/corners.rst.
CROSSED := ff_hot_low,ss_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,ss_hot_rc_low,ff_cold_rc_high
crossed: build
	signoff sim benches/crossed.toml startup bias_temp loop sa vga_ac vga_dc --corner $(CROSSED) --out build/crossed
	signoff sim benches/crossed.toml channel --corner fs_hot,ss_hot_rc_low --out build/crossed_channel

# Every bench runs before the tables are printed, so that a failed row still shows its seeds. The model's
# no-signal output of each seed is printed beside the transistor row's.
MC_FIGURES := nosig_v held_v a_gain vos_mv residue_v model_nosig_v offset_a_0p3_mv offset_a_0p4_mv \
  offset_a_0p5_mv offset_a_plus_0p2_mv offset_a_minus_0p2_mv offset_b_0p3_mv offset_b_0p4_mv \
  offset_b_0p5_mv offset_b_plus_0p2_mv offset_b_minus_0p2_mv
mc: build
	@status=0; for bench in mc nosig; do \
	  signoff sim $(MAIN) $$bench --corner tt --samples 20 --out build/mc/$$bench || status=1; \
	done; \
	tclsh scripts/mc_figures.tcl build/mc/mc 20 $(MC_FIGURES) || status=1; \
	tclsh scripts/mc_figures.tcl build/mc/nosig 20 nosig_v nosig_abs_v || status=1; \
	exit $$status

# MODEL
# The trim bench at every corner writes build/model/spec/trim/CORNER/model.params.
MODEL_PARAMS := $(patsubst %,build/model/spec/trim/%/model.params,$(CORNERS))

model: build
	signoff sim $(MAIN) trim --corner $(CORNER_LIST) --out build/model
	tclsh scripts/model_table.tcl $(MODEL_PARAMS)

build/model_tt/spec/trim/tt/model.params: | build
	signoff sim $(MAIN) trim --corner tt --out build/model_tt

# make trim STEP=25m: the code and the settled output of the model at tt. The step is checked before
# the parameters are made.
trim:
	@tclsh scripts/trim_step.tcl "$(STEP)"
	@$(MAKE) --no-print-directory build/model_tt/spec/trim/tt/model.params
	tclsh scripts/trim_step.tcl "$(STEP)" build/model_tt/spec/trim/tt/model.params

# The trim over 10 to 40 mV in 0.1 mV steps at every corner with each seed's comparator offsets; needs
# make model and make mc. Recorded in doc/model.rst.
trim-seeds:
	tclsh scripts/trim_seeds.tcl build/model build/mc/mc 20

# Model against transistors at both ends of the step range, at the slow and the fast corner.
agree-ends: build
	@status=0; for step in 10 40; do \
	  AGREE_STEP_MV=$$step signoff sim $(MAIN) agree --corner ss_hot,ff_cold --out build/agree_$$step || status=1; \
	done; exit $$status

# The channel output at the trimmed code at -20, 27 and 85 C, printed by the drift bench beside its gain
# drift at the corners that the drift rows name; a design run, recorded in doc/corners.rst.
drift-symbols: build
	DRIFT_SYMBOLS=1 signoff sim $(MAIN) drift --corner ss_hot,ff_cold --out build/drift_symbols

clean:
	rm -rf build
