# HAMROT: netlists from source, the whole filter at the typical corner, and the checks
SHELL := /bin/bash
.DELETE_ON_ERROR:

CELLS := gm_cell cmfb bias rotor clock_driver testbuf
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/netlists/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
PHASEGEN := $(BUILD)/phasegen
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CONFIG := signoff/hamrot.toml
TYPICAL := tt_027C_1v80
CORNERS := tt_027C_1v80 ss_m40C_1v62 ff_085C_1v98
export TMPDIR := /tmp

.PHONY: all build netlists logic corners layout layout-png filter flow flow-measure flow-drc test unit logic-test signoff lock review datasheet-plots clean
all: build filter

build: netlists logic corners layout

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt line, with its continuation, and .ends; restore them so
# that decks can include the file
$(BUILD)/netlists/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/netlists/raw $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o $(BUILD)/netlists/raw $<
	@test -s $(BUILD)/netlists/raw/$*.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(BUILD)/netlists/raw/$*.spice > $@

# Phase generator: RTL to sky130_fd_sc_hd, its transistor netlist, and its gates as XSPICE primitives
logic: $(PHASEGEN)/phasegen.spice $(PHASEGEN)/phasegen_gates.spice

$(PHASEGEN)/phasegen.v: rtl/phasegen.sv flow/synth.tcl
	@mkdir -p $(PHASEGEN)
	TERM=xterm yosys -q -l $(PHASEGEN)/synth.log -c flow/synth.tcl

$(PHASEGEN)/phasegen.spice: $(PHASEGEN)/phasegen.v flow/netlist_spice.py
	python3 flow/netlist_spice.py $< --output $@ --cells $(PHASEGEN)/sc_cells.spice

$(PHASEGEN)/gates.json: $(PHASEGEN)/phasegen.v
	TERM=xterm yosys -q -p "read_liberty -ignore_miss_func $(LIBERTY); read_verilog $<; hierarchy -top phasegen; flatten; techmap; simplemap; opt_clean -purge; write_json $@"

$(PHASEGEN)/phasegen_gates.spice: $(PHASEGEN)/gates.json flow/netlist_xspice.py
	python3 flow/netlist_xspice.py $< --output $@

# Drawn rotor: the kit's device generators placed and wired in Magic
LAYOUT := $(BUILD)/layout/rotor.gds
layout: $(LAYOUT)

$(LAYOUT): layout/rotor.py
	python3 layout/rotor.py --out $(BUILD)/layout

# Picture of the drawn rotor for the documents; not part of CI
layout-png: doc/rotor_layout.png

doc/rotor_layout.png: $(LAYOUT) layout/rotor_png.py
	klayout -zz -r layout/rotor_png.py -rd gds=$(LAYOUT) -rd png=$@

# Datasheet plots from the folders of the last sign-off run, with the model's dense sweep run in the
# model bench's folder at tt; not part of CI
PLOT_DATA ?= $(BUILD)/signoff/hamrot/spec
datasheet-plots:
	@python3 -c 'import matplotlib' 2> /dev/null || { echo "datasheet-plots: matplotlib is missing, install it with 'python3 -m pip install matplotlib'" >&2; exit 1; }
	python3 -m measure.model --sweep $(PLOT_DATA)/model/$(TYPICAL)
	python3 doc/plots.py $(PLOT_DATA) --out doc

# Phase generator through the stock OpenROAD flow into build/flow, as the flow bench runs it
flow:
	bash flow/orfs/run.sh $(BUILD)/flow
	$(MAKE) -s flow-measure FLOW_OUT=$(BUILD)/flow

corners: $(CORNERS:%=$(BUILD)/corners/%.spice)

# Model headers for decks run by hand, from the corners of the locked limits
$(BUILD)/corners/%.spice: signoff/hamrot.limits.toml flow/corner.py
	@mkdir -p $(BUILD)/corners
	python3 flow/corner.py $* > $@

# The main job: the whole filter at the typical corner, with its table
filter: build
	signoff sim $(CONFIG) filter --corner $(TYPICAL) --samples 0
	@cat $(BUILD)/signoff/hamrot.sim.filter/spec/table.md

# Checks: the measurements' own tests and the sign-off of every configuration, whose logic bench
# runs the phase generator's testbench and reset test. The tests need no build and keep one core
# busy for about two minutes, so they run beside the build and the sign-off, and their log is
# printed at the end.
test:
	@mkdir -p $(BUILD)
	@status=0; \
	$(MAKE) -s unit > $(BUILD)/unit.log 2>&1 & unit=$$!; \
	$(MAKE) signoff || status=1; \
	wait $$unit || { echo "make test: the unit tests failed" >&2; status=1; }; \
	echo "== unit tests ($(BUILD)/unit.log)"; cat $(BUILD)/unit.log; \
	exit $$status

unit:
	python3 -m unittest discover -s tests -t . -p 'test_*.py'

# The phase generator's testbench around the filter model, on the RTL and on the synthesised
# gate-level netlist, and the reset test on the netlist. signoff's logic bench runs this in its own
# folder (LOGIC_OUT). The reset test runs on the netlist alone: with EN low from time zero, the
# RTL's asynchronous clear sees no edge and Icarus leaves its registers unknown until the first
# clock edge, while the cells' flops clear on the level as the silicon does.
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
GATE_SOURCES := $(PHASEGEN)/phasegen.v $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
GATE_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=
MODEL := model/hamrot_model.sv
LOGIC_OUT ?= $(BUILD)/logic
LOGIC_BENCH := benches/logic/bench_phasegen.sv
RESET_TEST := benches/logic/reset_phasegen.sv
logic-test: $(PHASEGEN)/phasegen.v
	@mkdir -p $(LOGIC_OUT)
	rm -f $(LOGIC_OUT)/bench_rtl* $(LOGIC_OUT)/bench_gates* $(LOGIC_OUT)/reset_gates*
	iverilog -g2012 -o $(LOGIC_OUT)/bench_rtl rtl/phasegen.sv $(MODEL) $(LOGIC_BENCH)
	iverilog -g2012 $(GATE_DEFINES) -o $(LOGIC_OUT)/bench_gates $(GATE_SOURCES) $(MODEL) $(LOGIC_BENCH)
	iverilog -g2012 $(GATE_DEFINES) -o $(LOGIC_OUT)/reset_gates $(GATE_SOURCES) $(RESET_TEST)
	python3 -m measure.logic $(LOGIC_OUT) --run

# The flow's routed netlist, in FLOW_OUT/routed: proved equal to the synthesised netlist, and run
# through the same testbench and reset test. Then every figure of the flow. The routed netlist is
# written without power pins or fill and tap cells, so it takes the cell models as the synthesised
# netlist does. The flow bench runs this in its own folder.
FLOW_OUT ?= $(BUILD)/flow
ROUTED_NETLIST = $(FLOW_OUT)/results/sky130hd/phasegen/base/6_final.v
ROUTED_OUT = $(FLOW_OUT)/routed
ROUTED_SOURCES = $(ROUTED_NETLIST) $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v
flow-measure: $(PHASEGEN)/phasegen.v
	$(if $(FLOW_OUT),,$(error FLOW_OUT is empty))
	@test -f $(ROUTED_NETLIST) || { echo "flow-measure: $(ROUTED_NETLIST) is missing, the flow has not run" >&2; exit 1; }
	rm -rf $(ROUTED_OUT) && mkdir -p $(ROUTED_OUT)
	EQUIV_GOLD=$(PHASEGEN)/phasegen.v EQUIV_GATE=$(ROUTED_NETLIST) TERM=xterm yosys -q -l $(ROUTED_OUT)/equiv.log -c flow/equiv.tcl
	python3 flow/upset_nets.py $(ROUTED_NETLIST) --output $(ROUTED_OUT)/upset_nets.svh
	iverilog -g2012 $(GATE_DEFINES) -o $(ROUTED_OUT)/bench_routed $(ROUTED_OUT)/upset_nets.svh $(ROUTED_SOURCES) $(MODEL) $(LOGIC_BENCH)
	iverilog -g2012 $(GATE_DEFINES) -o $(ROUTED_OUT)/reset_routed $(ROUTED_SOURCES) $(RESET_TEST)
	python3 -m measure.flow $(FLOW_OUT) --run

# Each configuration's verdict, then every row's figure at each corner and every run's CPU time. The
# whole circuit runs on all cores, and beside it the other configurations (the drawn rotor) run one
# after the other on three. Each writes its own log, and the logs are printed one after the other.
MAIN_CONFIG := signoff/hamrot.toml
SIDE_CONFIGS := $(filter-out %.limits.toml $(MAIN_CONFIG),$(wildcard signoff/*.toml))
signoff: build
	@cat signoff/pending
	@mkdir -p $(BUILD)/signoff
	status=0; \
	signoff run $(MAIN_CONFIG) > $(BUILD)/signoff/$$(basename $(MAIN_CONFIG) .toml).log 2>&1 & main=$$!; \
	{ side=0; for config in $(SIDE_CONFIGS); do \
	    signoff run -j 3 $$config > $(BUILD)/signoff/$$(basename $$config .toml).log 2>&1 || side=1; \
	  done; exit $$side; } & others=$$!; \
	wait $$main || status=1; wait $$others || status=1; \
	for config in $(MAIN_CONFIG) $(SIDE_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat $(BUILD)/signoff/$$name.log; \
	  echo "== $$name: figures at each corner (build/signoff/$$name/spec/values.csv)"; \
	  column -t -s, build/signoff/$$name/spec/values.csv || status=1; \
	  echo "== $$name: CPU seconds of each run (one ngspice thread each; the flow on two cores)"; \
	  grep -H '^cpu_s' build/signoff/$$name/spec/*/*/post.log build/signoff/$$name/spec/*/*/command.log 2>/dev/null \
	    | sed -E 's|.*/spec/([^/]+)/([^/]+)/[a-z]+.log:cpu_s = |\1 \2 |' | column -t || status=1; \
	done; exit $$status

lock:
	signoff lock

clean:
	rm -rf $(BUILD)

# DRC of the flow's final GDS (make flow first), recorded in runs/ (failures too); not part of CI.
# Every KLayout deck runs on one thread, the platform's from a copy because its text asks for four.
FLOW_GDS = $(FLOW_OUT)/results/sky130hd/phasegen/base/6_final.gds
flow-drc:
	@test -f $(FLOW_GDS) || { echo "flow-drc: $(FLOW_GDS) is missing, run make flow first" >&2; exit 1; }
	@mkdir -p runs
	{ echo "# Written by make flow-drc at commit $$(git describe --always --dirty). DRC of $(FLOW_GDS), the phase generator as make flow routed it: flow/orfs/drc.sh runs the platform's KLayout deck, the kit's KLayout deck and pin check, and Magic's DRC, one thread each"; \
	  bash flow/orfs/drc.sh $(FLOW_GDS) $(FLOW_OUT)/drc; } > runs/flow_drc.txt
	@cat runs/flow_drc.txt

# Runs for the review findings, recorded in runs/ (failures too); not part of CI
REVIEW := $(BUILD)/review
SS := ss_m40C_1v62
FF := ff_085C_1v98
.PHONY: review review-r1 review-r2 review-r4 review-r5 review-r8 review-r9 review-a1
review: review-r1 review-r2 review-r4 review-r5 review-r8 review-r9 review-a1

review-r1: build
	@mkdir -p runs
	{ echo "# Written by make review-r1. R1: test buffer DC sweep over VCM +-100 mV with 10 pF loads (benches/review/r1_testbuf_dc.sp, schematic)"; \
	  for corner in $(SS) $(FF); do echo "## $$corner"; \
	    python3 flow/simulate.py benches/review/r1_testbuf_dc.sp $$corner --out $(REVIEW)/r1/$$corner | grep -v '^log:' || echo "run failed"; \
	  done; } > runs/r1_testbuf_dc.txt
	@cat runs/r1_testbuf_dc.txt

review-r2: build
	@mkdir -p runs
	{ echo "# Written by make review-r2. R2: saturation margin (VDS - VDSAT) of the transconductor tails and input devices, inputs at VCMI +-30 mV, outputs at VCM +-100 mV (benches/headroom.sp, schematic)"; \
	  for corner in $(SS) $(TYPICAL) $(FF); do echo "## $$corner"; \
	    python3 flow/simulate.py benches/headroom.sp $$corner --out $(REVIEW)/r2/$$corner | grep -v '^log:' || echo "run failed"; \
	  done; } > runs/r2_gm_headroom.txt
	@cat runs/r2_gm_headroom.txt

review-r5: build
	@mkdir -p runs
	{ echo "# Written by make review-r5. R5: free decay of the rotor, held and rotating, fitted 2 ns before each PA edge (benches/review/r5_rotor_alpha.sp, measure/alpha.py, schematic)"; \
	  for corner in $(TYPICAL) $(SS) $(FF); do echo "## $$corner"; \
	    python3 flow/simulate.py benches/review/r5_rotor_alpha.sp $$corner --out $(REVIEW)/r5/$$corner | grep -v '^log:' || echo "run failed"; \
	    python3 -m measure.alpha $(REVIEW)/r5/$$corner 2>&1 || echo "measurement failed"; \
	  done; } > runs/r5_rotor_alpha.txt
	@cat runs/r5_rotor_alpha.txt

review-r8: build
	@mkdir -p runs
	{ echo "# Written by make review-r8. R8: testmode bench at +-5, +-10 and +-20 mV at $(SS) (benches/testmode.sp, measure/testmode.py, schematic)"; \
	  for level in 5 10 20; do echo "## level +-$$level mV"; \
	    python3 flow/simulate.py benches/testmode.sp $(SS) --param level=$${level}m --out $(REVIEW)/r8/$$level > /dev/null || echo "run failed"; \
	    python3 -m measure.testmode $(REVIEW)/r8/$$level 2>&1 || echo "measurement failed"; \
	  done; } > runs/r8_testmode_levels.txt
	@cat runs/r8_testmode_levels.txt

review-r9: build
	@mkdir -p runs
	{ echo "# Written by make review-r9. R9: rotor on-resistance and C_R share error over VCM +-100 mV (benches/review/r9_rotor_switches.sp, schematic)"; \
	  for corner in $(SS) $(TYPICAL) $(FF); do echo "## $$corner"; \
	    python3 flow/simulate.py benches/review/r9_rotor_switches.sp $$corner --out $(REVIEW)/r9/$$corner | grep -v '^log:' || echo "run failed"; \
	  done; } > runs/r9_rotor_switches.txt
	@cat runs/r9_rotor_switches.txt

# CPU time of every whole-circuit bench at the slow corner, one thread each, from signoff sim
review-r4: build
	@mkdir -p runs
	{ echo "# Written by make review-r4. R4: CPU seconds of the whole-circuit benches at $(SS), one ngspice thread each (signoff sim; the rotor extracted, the other blocks schematic)"; \
	  signoff sim $(CONFIG) filter filter_cells wakeup testmode power powerdown --corner $(SS) --samples 0 -j 6 --out $(REVIEW)/r4 2>&1 \
	    | grep -E '^(filter|filter_cells|wakeup|testmode|power|powerdown) ' | sed -E 's/^([a-z_]+) .*cpu_s=([0-9.]+).*/\1 cpu_s = \2/'; } > runs/r4_cpu_ss.txt
	@cat runs/r4_cpu_ss.txt

# The filter record with the phase generator as transistors (benches/filter_cells.sp) on the phase
# generator of an earlier revision, at tt, the analog cells being today's: once as committed, and once
# without its breakpoint sources, which is how the whole-circuit decks ran that phase generator before
OLD_LOGIC := afc7f12
A1 := $(BUILD)/a1
review-a1: build
	@mkdir -p runs
	rm -rf $(A1) && mkdir -p $(A1)/tree
	git archive $(OLD_LOGIC) | tar -x -C $(A1)/tree
	$(MAKE) -C $(A1)/tree logic > $(A1)/logic.log
	sed -e 's|\.\./build/phasegen/|tree/build/phasegen/|' -e 's|\.\./build/netlists/|../netlists/|' spice/hamrot.spice > $(A1)/hamrot.spice
	sed -e 's|^\.include \.\./spice/hamrot\.spice|.include hamrot.spice|' benches/filter_cells.sp > $(A1)/filter_cells.sp
	cp benches/filter_stimulus.spice benches/mixer.spice benches/clock_edges.spice $(A1)/
	sed -e '/^\.include clock_edges\.spice/d' $(A1)/filter_cells.sp > $(A1)/filter_cells_default_steps.sp
	{ echo "# Written by make review-a1. benches/filter_cells.sp at $(TYPICAL) with the phase generator of $(OLD_LOGIC) as sky130_fd_sc_hd transistors (schematic analog cells, measure/filter_cells.py)"; \
	  for deck in filter_cells filter_cells_default_steps; do \
	    case $$deck in *default_steps) echo "## the same deck without its breakpoint sources (benches/clock_edges.spice)" ;; *) echo "## the deck as committed" ;; esac; \
	    python3 flow/simulate.py $(A1)/$$deck.sp $(TYPICAL) --out $(A1)/$$deck > /dev/null || echo "run failed"; \
	    python3 -m measure.filter_cells $(A1)/$$deck 2>&1 || echo "measurement failed"; \
	  done; } > runs/a1_filter_cells_old_tt.txt
	@cat runs/a1_filter_cells_old_tt.txt

# Today's wakeup and powerdown decks and their measurements on the analog cells of the last design
# before the quiet power-down, and that design's own headroom run: the failing cases of the review of
# the landed specification. signoff sim runs the decks in the old tree, on its extracted rotor.
OLD_ANALOG := f2751c8
QUIET := $(BUILD)/quiet-old
.PHONY: review-quiet
review-quiet: build
	@mkdir -p runs
	rm -rf $(QUIET) && mkdir -p $(QUIET)/tree
	git archive $(OLD_ANALOG) | tar -x -C $(QUIET)/tree
	$(MAKE) -C $(QUIET)/tree build > $(QUIET)/build.log
	cp benches/wakeup.sp benches/powerdown.sp $(QUIET)/tree/benches/
	{ echo "# Written by make review-quiet. benches/wakeup.sp and benches/powerdown.sp as they are now, measured by measure/wakeup.py and measure/excursion.py, run by signoff sim on the cells of $(OLD_ANALOG) (schematic, the rotor extracted); then that commit's own headroom deck"; \
	  for corner in $(TYPICAL) $(SS); do echo "## wakeup at $$corner"; \
	    (cd $(QUIET)/tree && signoff sim signoff/hamrot.toml wakeup --corner $$corner --samples 0 --out ../wakeup > /dev/null 2>&1) || echo "run failed"; \
	    python3 -m measure.wakeup $(QUIET)/wakeup/spec/wakeup/$$corner 2>&1 || echo "measurement failed"; \
	  done; \
	  echo "## powerdown at $(TYPICAL)"; \
	  (cd $(QUIET)/tree && signoff sim signoff/hamrot.toml powerdown --corner $(TYPICAL) --samples 0 --out ../powerdown > /dev/null 2>&1) || echo "run failed"; \
	  python3 -m measure.excursion $(QUIET)/powerdown/spec/powerdown/$(TYPICAL) --file powerdown_nodes.txt --params powerdown_params.txt \
	    --after toff --group pd_inputs=in_ --group pd_nodes=node_,in_ 2>&1 || echo "measurement failed"; \
	  for corner in $(SS) $(FF); do echo "## headroom at $$corner (benches/review/r2_gm_headroom.sp of $(OLD_ANALOG))"; \
	    python3 flow/simulate.py $(QUIET)/tree/benches/review/r2_gm_headroom.sp $$corner --out $(QUIET)/headroom-$$corner | grep -v '^log:' || echo "run failed"; \
	  done; } > runs/quiet_old_design.txt
	@cat runs/quiet_old_design.txt

# Crossed corners and mismatch beyond CI, recorded in runs/ (failures too); not part of CI.
# Each bench runs once at each crossing of the locked corners' process, supply, temperature and
# passives (flow/crossed_corners.toml), one ngspice thread a run.
CROSSED := ss_085C_1v62,ff_m40C_1v98,ff_085C_1v62_rchigh,ss_m40C_1v62_rclow,tt_m40C_1v80,tt_085C_1v80
CROSSED_BENCHES := startup loops noise testbuf headroom rotor filter testmode filter_cells
JOBS ?= 4
.PHONY: crossed-corners mismatch
crossed-corners: build
	@mkdir -p runs
	status=0; signoff sim flow/crossed_corners.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 -j $(JOBS) \
	  --out $(BUILD)/crossed > $(BUILD)/crossed.log 2>&1 || status=$$?; \
	{ echo "# Written by make crossed-corners: signoff sim flow/crossed_corners.toml at the crossed corners, one run a bench and corner."; \
	  echo "# Benches: $(CROSSED_BENCHES). Rows are the locked limits and the project's rows, judged at each crossing."; \
	  echo "# signoff sim exit status: $$status"; \
	  grep -vE '^(Not a sign-off|  )' $(BUILD)/crossed.log; } > runs/crossed_corners.txt
	@cat runs/crossed_corners.txt

# 30 fixed-seed samples of the filter and 10 of testmode at the typical corner, untrimmed
mismatch: build
	@mkdir -p runs
	status=0; signoff sim flow/mismatch.toml filter --corner $(TYPICAL) --samples 30 -j $(JOBS) --out $(BUILD)/mismatch-filter \
	  > $(BUILD)/mismatch-filter.log 2>&1 || status=$$?; \
	signoff sim flow/mismatch.toml testmode --corner $(TYPICAL) --samples 10 -j $(JOBS) --out $(BUILD)/mismatch-testmode \
	  > $(BUILD)/mismatch-testmode.log 2>&1 || status=$$((status + $$?)); \
	{ echo "# Written by make mismatch: signoff sim flow/mismatch.toml, 30 filter and 10 testmode samples at $(TYPICAL), fixed seeds."; \
	  echo "# signoff sim exit status: $$status"; \
	  grep -h '^row ' $(BUILD)/mismatch-filter.log $(BUILD)/mismatch-testmode.log; \
	  python3 -m measure.mismatch --filter $(BUILD)/mismatch-filter/spec/filter --testmode $(BUILD)/mismatch-testmode/spec/testmode \
	    --corner $(TYPICAL) 2>&1 || echo "summary failed"; } > runs/mismatch_tt.txt
	@cat runs/mismatch_tt.txt
