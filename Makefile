XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := kenab_bias kenab_fold kenab_ab kenab_comp kenab_fb kenab_gain
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
BENCHES := loop drive step idle offset wake
CONFIG := signoff/kenab.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
empty :=
space := $(empty) $(empty)
comma := ,

.PHONY: all typical netlists schematics blocks crossings results-schematic test tcltest rules signoff clean layout layout-png core-netlist datasheet

all: typical

netlists: $(NETLISTS) build/netlist/kenab_core.spice build/netlist/kenab.spice

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "$@: no subcircuit $* in the netlist" >&2; rm -f $@; exit 1; }

# kenab_bias.sch, kenab_fold.sch, kenab_fold.sym and kenab_fb.sch are typed out by scripts, and committed
schematics:
	python3 cells/kenab_bias_sch.py > cells/kenab_bias.sch
	python3 cells/kenab_fb_sch.py > cells/kenab_fb.sch
	python3 cells/kenab_fold_sch.py > cells/kenab_fold.sch
	python3 cells/kenab_fold_sym.py > cells/kenab_fold.sym

# every testbench at tt in one signoff sim that shares the cores, with the headroom beside it
typical: netlists layout
	@mkdir -p build/typical
	@signoff sim signoff/kenab_headroom.toml headroom --corner tt > build/typical/headroom.log 2>&1 & headroom=$$!; \
	signoff sim $(CONFIG) $(BENCHES) model --corner tt; status=$$?; \
	wait $$headroom || status=1; cat build/typical/headroom.log; exit $$status

# block testbenches, plain ngspice decks that load the kit's models themselves
blocks: netlists
	@mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	@for deck in benches/blocks/*.sp; do \
	  name=$$(basename $$deck .sp); \
	  (cd build/blocks && PDK=ihp-sg13g2 ngspice -b ../../$$deck > $$name.log 2>&1) || exit 1; \
	  if grep -qiE '^error|no such vector|failed' build/blocks/$$name.log; then echo "$$name: ngspice reported an error, see build/blocks/$$name.log" >&2; exit 1; fi; \
	  echo "$$name:"; grep -E '^[a-z_0-9]+ += ' build/blocks/$$name.log | grep -v '^Doing'; \
	done

# the crossings outside the locked corners, kept out of CI; every run is recorded, failures too.
# The rows of the second gain setting run loop, drive and step at gain -2 as well, and idle, wake and
# headroom run once more at gain -2. Each crossing is a target of its own, so make -j3 crossings runs
# three at a time (two simulations each), each run in its own out folder.
CROSSINGS := slow_bcs_hot slow_bcs_cold fast_wcs_cold fast_wcs_hot fast_hot_low fast_cold_low slow_cold_high slow_hot_high
CROSSING_BENCHES := loop drive step idle wake headroom
CROSSING_GAIN2_BENCHES := idle wake headroom

.PHONY: $(CROSSINGS:%=crossing-%)

crossings: $(CROSSINGS:%=crossing-%)
	@cat /dev/null $(CROSSINGS:%=build/crossings/failed-%.txt) > build/crossings/failed.txt 2>/dev/null || true
	@if [ -s build/crossings/failed.txt ]; then cat build/crossings/failed.txt >&2; exit 1; fi

# the headroom testbench reads device names, so it runs on the schematic; the others on the extracted layout
$(CROSSINGS:%=crossing-%): crossing-%: netlists layout
	@mkdir -p build/crossings && rm -f build/crossings/failed-$*.txt
	@run() { log=$$1; bench=$$2; shift 2; view=; [ $$bench = headroom ] && view=--schematic; \
	  signoff sim benches/crossings.toml $$bench --corner $* $$view -j 2 --out build/crossings/run-$$log-$* "$$@" \
	    > build/crossings/$$log-$*.txt 2>&1 || echo "$$log at $*: signoff sim failed" >> build/crossings/failed-$*.txt; \
	  grep -E '^row ' build/crossings/$$log-$*.txt; }; \
	for bench in $(CROSSING_BENCHES); do run $$bench $$bench; done; \
	for bench in $(CROSSING_GAIN2_BENCHES); do run $${bench}_gain2 $$bench --at gain2_code=1; done

# every testbench at the five locked corners on the schematic of kenab_core, for the README's
# schematic column; the sign-off run gives the extracted column
LOCKED_CORNERS := tt slow_cold slow_hot fast_cold fast_hot

results-schematic: netlists
	@mkdir -p build/results/schematic && rm -f build/results/schematic/*
	@status=0; for bench in $(BENCHES); do for corner in $(LOCKED_CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --schematic > build/results/schematic/$$bench-$$corner.txt 2>&1 \
	    || { status=1; echo "$$bench at $$corner: signoff sim failed" >> build/results/schematic/failed.txt; }; \
	  cp build/signoff/kenab.sim.$$bench/spec/values.csv build/results/schematic/$$bench-$$corner.csv 2>/dev/null \
	    || { status=1; echo "$$bench at $$corner: no values.csv" >> build/results/schematic/failed.txt; }; \
	  grep -E '^row ' build/results/schematic/$$bench-$$corner.txt; \
	done; done; exit $$status

tcltest:
	tclsh tests/all.tcl

# LU.b and the wide-metal spacing rules on the drawn core
rules: layout
	tclsh layout/rules.tcl build/layout/kenab_core.gds kenab_core

# Every configuration is run whole and side by side with the others, each printing to its own log,
# which is shown once it ends; a failed one fails the target after the rest have run.
signoff: netlists layout
	@mkdir -p build/logs
	@pids=; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; status=0; for entry in $$pids; do \
	  wait $${entry%%:*} || { status=1; failed="$$failed $${entry#*:}"; }; \
	  echo "== signoff run signoff/$${entry#*:}.toml"; cat build/logs/signoff-$${entry#*:}.log; \
	done; [ $$status = 0 ] || echo "signoff failed:$$failed" >&2; exit $$status

# the tcltest files run beside the rule script and the sign-off, which leave cores idle between stages
test: netlists layout
	@mkdir -p build/logs
	@tclsh tests/all.tcl > build/logs/tcltest.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) --no-print-directory rules signoff || status=1; \
	wait $$tests || status=1; echo "== tclsh tests/all.tcl"; cat build/logs/tcltest.log; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# schematics of the drawn core and of kenab for LVS: the leaves with their subcircuit lines restored, then
# kenab_core, and for kenab.spice kenab itself
core-netlist: build/netlist/kenab_core.spice build/netlist/kenab.spice

build/netlist/kenab_core.spice: $(NETLISTS) cells/kenab_core.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends$$/.ends/' -e '/^\.end$$/d' $(NETLISTS) > $@.tmp
	cat cells/kenab_core.spice >> $@.tmp
	@test $$(grep -c '^\.subckt ' $@.tmp) -eq 7 || { echo "$@: expected seven subcircuits" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

build/netlist/kenab.spice: build/netlist/kenab_core.spice cells/kenab.spice
	sed -e '/^\.include /d' build/netlist/kenab_core.spice cells/kenab.spice > $@.tmp
	@test $$(grep -c '^\.subckt ' $@.tmp) -eq 8 || { echo "$@: expected eight subcircuits" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# kenab_core, and kenab around it, from one script; device sizes are read from the leaf netlists when it runs.
# Magic runs once for each cell, and extblock.py then adds the EXTBlock that Magic leaves out.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/kenab_core.gds build/layout/kenab.gds

build/layout/kenab_core.gds build/layout/kenab.gds &: layout/kenab_core.tcl layout/draw.tcl layout/extblock.py $(NETLISTS) cells/kenab_core.spice
	@mkdir -p build/layout
	rm -f build/layout/kenab_core.gds build/layout/kenab.gds
	@for cell in kenab_core kenab; do \
	  echo "magic -dnull -noconsole -rcfile $(MAGICRC) layout/kenab_core.tcl, LAYOUT_CELL=$$cell"; \
	  LAYOUT_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGICRC) layout/kenab_core.tcl < /dev/null > build/layout/magic-$$cell.log 2>&1 \
	    || { tail -20 build/layout/magic-$$cell.log >&2; exit 1; }; \
	  test -s build/layout/$$cell.gds || { echo "build/layout/$$cell.gds: magic wrote no GDS, see build/layout/magic-$$cell.log" >&2; tail -20 build/layout/magic-$$cell.log >&2; exit 1; }; \
	done
	$${PYTHON_EXE:-python3} layout/extblock.py build/layout/kenab_core.gds build/layout/kenab.gds
	@grep '^kenab_core: ' build/layout/magic-kenab_core.log

# the datasheet's table and the model page's from a sign-off run of signoff/kenab.toml, with the idle
# testbench at every corner from a run of its own, because the sign-off runs it at tt alone
SIGNOFF_RUN ?= build/signoff/kenab
SIGNOFF_RUN_TEXT ?= signoff run signoff/kenab.toml of $(shell date +%F)

datasheet: netlists layout
	@mkdir -p build/datasheet
	@test -d $(SIGNOFF_RUN)/spec || { echo "datasheet: $(SIGNOFF_RUN)/spec is missing, run signoff run signoff/kenab.toml first" >&2; exit 1; }
	signoff sim $(CONFIG) idle --samples 0 -j 5 --corner $(subst $(space),$(comma),$(LOCKED_CORNERS)) --out build/datasheet/idle \
	  > build/datasheet/idle.log 2>&1 || { cat build/datasheet/idle.log >&2; exit 1; }
	python3 doc/datasheet_table.py $(SIGNOFF_RUN) "$(SIGNOFF_RUN_TEXT)" \
	  "idle=build/datasheet/idle=signoff sim $(CONFIG) idle --samples 0 at the five corners, $$(date +%F)"
	python3 doc/model_table.py $(SIGNOFF_RUN) "$(SIGNOFF_RUN_TEXT)"

layout-png: build/layout/kenab_core.gds
	$${PYTHON_EXE:-python3} layout/kenab_core_png.py build/layout/kenab_core.gds doc/kenab_core_layout.png

clean:
	rm -rf build

# real-number model of the driver in Icarus
MODEL_SOURCES := model/kenab_text.sv model/kenab.sv model/kenab_tb.sv

.PHONY: model-build model-parameters thd-sweep thd-points thd-compare

model-build: build/model/kenab_tb.vvp

build/model/kenab_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

# the model's parameters fitted to the drawn core by the model testbench, one corner at a time
# because every run of a bench shares one folder. signoff sim holds model_agreement to every corner
# it is given, where the sign-off judges it at tt alone, so its exit status is not read here and a
# run counts as made when it printed the model's figures and wrote the parameter file.
SWEEP_CORNERS := tt slow_hot

model-parameters: model-build netlists layout
	@mkdir -p build/model
	@for corner in $(SWEEP_CORNERS); do \
	  rm -f build/model/parameters-$$corner.txt; \
	  signoff sim $(CONFIG) model --corner $$corner > build/model/model-$$corner.txt 2>&1; \
	  grep -E '^(model|row) ' build/model/model-$$corner.txt; \
	  grep -q "^model $$corner: settle_error_pct=" build/model/model-$$corner.txt \
	    || { echo "model at $$corner: no figures, see build/model/model-$$corner.txt" >&2; exit 1; }; \
	  cp build/signoff/kenab.sim.model/spec/model/$$corner/model_parameters.txt build/model/parameters-$$corner.txt || exit 1; \
	done

# THD of the model from 10 kHz to 2 MHz, the two corners side by side; every point is recorded, failures too
thd-sweep: model-parameters
	@pids=; for corner in $(SWEEP_CORNERS); do \
	  tclsh model/thd_sweep.tcl -params build/model/parameters-$$corner.txt -corner $$corner \
	    -run "signoff sim $(CONFIG) model --corner $$corner on the extracted core, $$(date +%F)" \
	    -out doc/thd_sweep_$$corner.rst > build/model/thd-$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(SWEEP_CORNERS:%=build/model/thd-%.log); exit $$status

# the extracted transistors at 200 kHz, 1 MHz and 2 MHz beside the model's sweep, outside CI
THD_POINTS := tt tt_1mhz tt_2mhz slow_hot slow_hot_1mhz slow_hot_2mhz

# The rows judge THD at 200 kHz, so a point above it may print a missed row (the gain -2 row at
# slow_hot and 2 MHz does), and signoff sim then exits 1. A point counts as made when its figures
# were printed at both gains; one without them fails the target.
thd-points: netlists layout
	@rm -rf build/thd_points && mkdir -p build/thd_points
	-signoff sim benches/thd_points.toml drive --corner $(subst $(space),$(comma),$(THD_POINTS)) -j 1 --out build/thd_points/run \
	  > build/thd_points/drive.log 2>&1
	@grep -E '^(drive|row) ' build/thd_points/drive.log
	@for point in $(THD_POINTS); do \
	  grep -q "^drive $$point: .*thd_db=" build/thd_points/drive.log && grep -q "^drive $$point gain2_code=1: .*thd_db=" build/thd_points/drive.log \
	    || { echo "thd-points: no THD figure at $$point, see build/thd_points/drive.log" >&2; exit 1; }; \
	done

# the table of both, from the records of thd-sweep and thd-points
POINT_FREQ_tt := 200e3
POINT_FREQ_tt_1mhz := 1e6
POINT_FREQ_tt_2mhz := 2e6
POINT_FREQ_slow_hot := 200e3
POINT_FREQ_slow_hot_1mhz := 1e6
POINT_FREQ_slow_hot_2mhz := 2e6

thd-compare:
	tclsh model/thd_compare.tcl $(foreach corner,$(SWEEP_CORNERS),-model $(corner)=build/model/thd/$(corner)/sweep.txt) \
	  $(foreach point,$(THD_POINTS),-point $(point):$(POINT_FREQ_$(point)):build/thd_points/drive.log) \
	  -out doc/thd_points.rst

# datasheet curves in doc/plots, from runs of their own on the extracted core, one simulation at a time
PLOT_RUNS := build/plots/runs.txt
PLOT_SUPPLIES := 3.0 3.3 3.6
plot_list = $(subst $(space),$(comma),$(strip $(1)))
PLOT_LOOP := $(CONFIG) loop --corner tt
PLOT_STEP := $(CONFIG) step --corner tt
PLOT_MODEL := $(CONFIG) model --corner tt
PLOT_IDLE := $(CONFIG) idle --corner tt --samples 0 --at vdd=$(call plot_list,$(PLOT_SUPPLIES))
PLOT_OFFSET := $(CONFIG) offset --corner tt --samples 30
PLOT_THD := benches/thd_points.toml drive --corner $(call plot_list,$(THD_POINTS))
# the model's step from its own run here, and its THD sweep at tt from make thd-sweep
MODEL_STEP ?= build/plots/model/spec/model/tt/model_step.txt
THD_MODEL ?= build/model/thd/tt/sweep.txt

.PHONY: plots

plots: netlists layout thd-points
	@command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox \
	  || { echo "plots: gnuplot is missing and apt-get could not install gnuplot-nox" >&2; exit 1; }
	@mkdir -p build/plots && rm -f $(PLOT_RUNS)
	@run() { name=$$1; shift; echo "signoff sim $$*"; \
	  signoff sim "$$@" -j 1 --out build/plots/$$name > build/plots/$$name.log 2>&1 \
	    || { echo "plots: signoff sim $$* failed, see build/plots/$$name.log" >&2; exit 1; }; }; \
	run loop $(PLOT_LOOP); run step $(PLOT_STEP); run model $(PLOT_MODEL); run idle $(PLOT_IDLE); run offset $(PLOT_OFFSET)
	@{ echo "loop build/plots/loop/spec/loop/tt signoff sim $(PLOT_LOOP)"; \
	  echo "step build/plots/step/spec/step/tt signoff sim $(PLOT_STEP)"; \
	  for vdd in $(PLOT_SUPPLIES); do echo "idle build/plots/idle/spec/idle/tt_vdd_$$vdd signoff sim $(PLOT_IDLE)"; done; \
	  echo "offset build/plots/offset/spec/offset signoff sim $(PLOT_OFFSET)"; \
	  for corner in $(THD_POINTS); do echo "thd build/thd_points/run/spec/drive/$$corner signoff sim $(PLOT_THD)"; done; \
	  if [ -n "$(MODEL_STEP)" ]; then echo "model_step $(MODEL_STEP) signoff sim $(PLOT_MODEL)"; fi; \
	  if [ -n "$(THD_MODEL)" ]; then echo "thd_model $(THD_MODEL) make thd-sweep"; fi; \
	} > $(PLOT_RUNS)
	tclsh doc/plots.tcl $(PLOT_RUNS) doc/plots build/plots/gnuplot
