CELLS := lna_stage_nm lna_stage_gain lna_bias
NETLISTS := $(CELLS:%=build/%.spice)
BENCHES := tran94 sparam noise p1db wakeup idle idle_tone mirror model
SWITCH_BENCHES := sparam noise switching p1db frontend_sparam frontend_noise
CORNER ?= tt
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3

.PHONY: all netlist layout sim sizing sizing-switch plot-switch tuning tuning-report test crossings reference-temperature views view-touchstone view-model plots datasheet-tables clean

MAKEFLAGS += --jobs=4

all: sim

netlist: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# DRAWN CORE
# The LVS schematic is the core with its three leaves in one file.
build/spelna_core.spice: spice/spelna_core.sp $(NETLISTS)
	cat $^ > $@

# The script also writes the wiring table and the stage transistors' paths, which the
# resistance-extracted configuration includes.
build/spelna_core.gds build/spelna_core_paths.inc &: layout/spelna_core.py layout/drawing.py layout/wiring.py
	@mkdir -p build
	$(PYTHON_EXE) layout/spelna_core.py

# The Dicke switch's core, with its wiring table and its shunt devices' paths. It is built
# after the amplifier's, so that one layout script runs at a time.
build/spelna_spdt_core.gds build/spelna_spdt_core_paths.inc &: layout/spelna_spdt.py layout/drawing.py layout/wiring.py \
  | build/spelna_core.gds
	@mkdir -p build
	$(PYTHON_EXE) layout/spelna_spdt.py

layout: build/spelna_core.spice build/spelna_core.gds build/spelna_core_paths.inc \
  build/spelna_spdt_core.gds build/spelna_spdt_core_paths.inc

# MAIN JOB
# Each bench has its own run folder, so the benches run in parallel.
# Rows that are judged at other corners only are left out of the table and named below it.
sim: $(BENCHES:%=sim-%) $(SWITCH_BENCHES:%=sim-switch-%)
	@echo; echo "SPELNA at $(CORNER), extracted core (build/signoff/spelna.sim.BENCH/spec/table.md)"
	@python3 scripts/corner_table.py $(CORNER) signoff/spelna.toml $(BENCHES:%=build/signoff/spelna.sim.%/spec/table.md)
	@echo; echo "Dicke switch and front end at $(CORNER), extracted cores (build/signoff/spelna_spdt.sim.BENCH/spec/table.md)"
	@python3 scripts/corner_table.py $(CORNER) signoff/spelna_spdt.toml $(SWITCH_BENCHES:%=build/signoff/spelna_spdt.sim.%/spec/table.md)

sim-%: layout
	@echo "simulating $* at $(CORNER)"
	@signoff sim signoff/spelna.toml $* --corner $(CORNER) > build/sim-$*.log 2>&1 || { cat build/sim-$*.log; exit 1; }
	@test -s build/signoff/spelna.sim.$*/spec/table.md || { cat build/sim-$*.log; echo "$* printed no table"; exit 1; }

# Rows of the switch that are open (signoff/pending) are missed at tt, so a bench whose
# only failures are missed rows goes on to the table, and any other failure stops the job.
only_missed = grep -q "^row .*, missed" $(1) && ! grep -q "not measured" $(1)

sim-switch-%: layout
	@echo "simulating switch bench $* at $(CORNER)"
	@signoff sim signoff/spelna_spdt.toml $* --corner $(CORNER) > build/sim-switch-$*.log 2>&1 \
	  || { $(call only_missed,build/sim-switch-$*.log); } \
	  || { cat build/sim-switch-$*.log; exit 1; }
	@test -s build/signoff/spelna_spdt.sim.$*/spec/table.md || { cat build/sim-switch-$*.log; echo "$* printed no table"; exit 1; }

# TESTS AND SIGN-OFF
# Every configuration is run whole, all at once, each into its own log, and the logs are
# printed in turn. SIGNOFF FAIL or ERROR, or a run that left no exit status, fails the
# target after the pending list is printed.
test: netlist layout
	python3 -m pytest -q tests
	@rm -f build/signoff-*.status; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  { signoff run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  cat build/signoff-$$name.log; \
	  [ "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# CROSSINGS
# Run once outside CI. signoff sim empties a bench's run folder at each start, so the
# corners of one bench run in turn, and each log is kept under build/crossings.
CROSSINGS := ss_bcs ff_wcs ff_hot
CROSSING_BENCHES := sparam mirror wakeup idle spdt_sparam

crossings: $(CROSSING_BENCHES:%=crossing-%)
	@echo; echo "SPELNA at the crossings (signoff/spelna_crossings.toml, build/crossings/BENCH.CORNER.log)"
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  grep -h "^$$bench $$corner:" build/crossings/$$bench.$$corner.log; done; done

crossing-%: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  echo "simulating $* at $$corner"; \
	  signoff sim signoff/spelna_crossings.toml $* --corner $$corner --samples 0 > build/crossings/$*.$$corner.log 2>&1 \
	    || { cat build/crossings/$*.$$corner.log; exit 1; }; \
	  grep -q "^$* $$corner:" build/crossings/$*.$$corner.log || { cat build/crossings/$*.$$corner.log; echo "$* printed no figure at $$corner"; exit 1; }; \
	done

# REFERENCE TEMPERATURE
# Stage currents with each bias reference 5 K warmer and 5 K cooler than modelled. Run
# once outside CI, about a minute a corner. signoff sim empties a bench's run folder at
# each start and shortens its summary line, so each corner's ngspice log is copied to
# build/reference_temperature and the figures are read there. A figure missing or printed
# twice fails the target, and so does a warm reference whose Vbe or stage current does
# not fall.
REFERENCE_CORNERS := tt slow_hot slow_cold fast_cold
REFERENCE_RUNS := build/signoff/spelna.sim.reference_temperature/spec/reference_temperature
REFERENCE_FIGURES = ic$(1)_ptat ic$(1)_ptat_warm ic$(1)_ptat_cool \
  ref$(1)_vbe_mv ref$(1)_vbe_warm_mv ref$(1)_vbe_cool_mv \
  ref$(1)_temperature_c ref$(1)_temperature_warm_c ref$(1)_temperature_cool_c stage$(1)_temperature_c

reference-temperature: layout
	@mkdir -p build/reference_temperature
	@for corner in $(REFERENCE_CORNERS); do \
	  log=build/reference_temperature/$$corner.log; run=build/reference_temperature/$$corner.run.log; \
	  rm -f $$log $$run build/reference_temperature/$$corner.figures*; \
	  echo "simulating reference_temperature at $$corner"; \
	  signoff sim signoff/spelna.toml reference_temperature --corner $$corner --samples 0 > $$log 2>&1 \
	    || { cat $$log; exit 1; }; \
	  cp $(REFERENCE_RUNS)/$$corner/run.log $$run || exit 1; \
	  for stage in 1 2 3 4; do \
	    line="reference_temperature $$corner:"; \
	    for figure in $(call REFERENCE_FIGURES,$${stage}); do \
	      found=$$(grep -E "^$$figure = [-+0-9.e]+$$" $$run); \
	      [ $$(printf '%s\n' "$$found" | grep -c .) = 1 ] || { echo "$$run has no single line $$figure = NUMBER"; exit 1; }; \
	      echo "$$found" >> build/reference_temperature/$$corner.figures; \
	      line="$$line $$figure=$$(echo $$found | awk '{printf "%.5g", $$3}'),"; \
	    done; \
	    echo "$${line%,}" >> build/reference_temperature/$$corner.figures.summary; \
	  done; \
	  awk -v corner=$$corner '{ value[$$1] = $$3 } END { \
	    for (stage = 1; stage <= 4; stage++) { \
	      ic = "ic" stage "_ptat"; vbe = "ref" stage "_vbe"; \
	      if (!(value[ic "_warm"] < value[ic] && value[ic] < value[ic "_cool"] \
	          && value[vbe "_warm_mv"] < value[vbe "_mv"] && value[vbe "_mv"] < value[vbe "_cool_mv"])) { \
	        print "reference " stage " at " corner ": Vbe or stage current does not fall as the reference warms"; failed = 1 } } \
	    exit failed }' build/reference_temperature/$$corner.figures || exit 1; \
	done
	@echo; echo "SPELNA with each bias reference offset alone by +5 K (warm) and -5 K (cool), extracted core (build/reference_temperature/CORNER.log)"
	@for corner in $(REFERENCE_CORNERS); do cat build/reference_temperature/$$corner.figures.summary; done

# VIEWS
# What an integrator takes away: Touchstone files of the extracted amplifier, the
# compiled model and its card at each corner. signoff sim empties a bench's run folder
# at each start, so the corners run in turn and each file is copied out before the next.
# The model bench takes about 4 minutes a corner. Its runs here have a folder of their own,
# because plot-model runs the same bench and make runs both targets at once.
VIEW_CORNERS := tt slow_hot slow_cold fast_cold
TOUCHSTONE_RUNS := build/signoff/spelna.sim.touchstone/spec/touchstone
MODEL_OUT := build/views/model_runs
MODEL_RUNS := $(MODEL_OUT)/spec/model

views: view-touchstone view-model build/views/spelna.osdi
	@echo; echo "SPELNA views in build/views, extracted core (build/views/logs/BENCH.CORNER.log)"
	@for corner in $(VIEW_CORNERS); do grep -h "^touchstone $$corner:" build/views/logs/touchstone.$$corner.log; done
	@ls build/views

view-touchstone: layout
	@mkdir -p build/views/logs
	@for corner in $(VIEW_CORNERS); do \
	  echo "simulating touchstone at $$corner"; \
	  rm -f build/views/spelna_$$corner.s2p; \
	  signoff sim signoff/spelna.toml touchstone --corner $$corner --samples 0 > build/views/logs/touchstone.$$corner.log 2>&1 \
	    || { cat build/views/logs/touchstone.$$corner.log; exit 1; }; \
	  file=$(TOUCHSTONE_RUNS)/$$corner/spelna.s2p; \
	  test -s $$file || { cat build/views/logs/touchstone.$$corner.log; echo "touchstone wrote no file at $$corner"; exit 1; }; \
	  grep -qx '# Hz S RI R 50' $$file || { echo "$$file has no option line # Hz S RI R 50"; exit 1; }; \
	  rows=$$(awk 'NF == 9 && $$1 ~ /^[0-9.]+e[+-][0-9]+$$/' $$file | wc -l); \
	  [ "$$rows" = 399 ] || { echo "$$file has $$rows frequency rows, not 399"; exit 1; }; \
	  cp $$file build/views/spelna_$$corner.s2p; \
	done

view-model: layout
	@mkdir -p build/views/logs
	@for corner in $(VIEW_CORNERS); do \
	  echo "simulating model at $$corner"; \
	  rm -f build/views/spelna_$$corner.mod; \
	  signoff sim signoff/spelna.toml model --corner $$corner --samples 0 --out $(MODEL_OUT) > build/views/logs/model.$$corner.log 2>&1 \
	    || { cat build/views/logs/model.$$corner.log; exit 1; }; \
	  card=$(MODEL_RUNS)/$$corner/spelna_model.mod; \
	  test -s $$card || { cat build/views/logs/model.$$corner.log; echo "model wrote no card at $$corner"; exit 1; }; \
	  sed "s/^\.model spelna_model /.model spelna_$$corner /" $$card > build/views/spelna_$$corner.mod; \
	done

build/views/spelna.osdi: va/spelna.va
	@mkdir -p build/views
	openvaf va/spelna.va -o $@

# DATASHEET PLOTS
# signoff sim empties a bench's run folder at each start, so each run's data file is
# copied to build/plots/FILE.CORNER.txt before the next corner. The benches run in two
# chains, sparam then noise then model beside wakeup, so at most two simulate at once.
PLOT_CORNERS_sparam := tt slow_hot fast_cold
PLOT_CORNERS_noise := tt slow_hot fast_cold
PLOT_CORNERS_wakeup := tt
PLOT_CORNERS_model := tt
PLOT_FILES_sparam := sparam
PLOT_FILES_noise := noise
PLOT_FILES_wakeup := wakeup
PLOT_FILES_model := model_compression_77 model_compression_94
PLOT_BENCHES := sparam noise wakeup model
PLOTS := sparameters noise wakeup compression switch

plots: $(PLOT_BENCHES:%=plot-%) plot-switch
	python3 scripts/datasheet_plots.py build/plots doc $(PLOTS)

plot-noise: | plot-sparam
plot-model: | plot-noise

plot-%: layout
	@mkdir -p build/plots
	@for corner in $(PLOT_CORNERS_$*); do \
	  for file in $(PLOT_FILES_$*); do rm -f build/plots/$$file.$$corner.txt; done; \
	  echo "simulating $* at $$corner"; \
	  signoff sim signoff/spelna.toml $* --corner $$corner --samples 0 > build/plots/$*.$$corner.log 2>&1 \
	    || { cat build/plots/$*.$$corner.log; exit 1; }; \
	  for file in $(PLOT_FILES_$*); do \
	    test -s build/signoff/spelna.sim.$*/spec/$*/$$corner/$$file.txt \
	      || { echo "$* at $$corner wrote no $$file.txt"; exit 1; }; \
	    cp build/signoff/spelna.sim.$*/spec/$*/$$corner/$$file.txt build/plots/$$file.$$corner.txt; \
	  done; \
	done

# The switch's curves come from its own configuration, in both states. Its open rows are
# missed at tt, which does not stop the plot.
plot-switch: layout
	@mkdir -p build/plots
	@for corner in tt slow_hot fast_cold; do \
	  for file in spdt_antenna spdt_reference; do rm -f build/plots/$$file.$$corner.txt; done; \
	  echo "simulating the switch's sparam at $$corner"; \
	  signoff sim signoff/spelna_spdt.toml sparam --corner $$corner --samples 0 > build/plots/switch.$$corner.log 2>&1 \
	    || { $(call only_missed,build/plots/switch.$$corner.log); } \
	    || { cat build/plots/switch.$$corner.log; exit 1; }; \
	  for file in spdt_antenna spdt_reference; do \
	    test -s build/signoff/spelna_spdt.sim.sparam/spec/sparam/$$corner/$$file.txt \
	      || { echo "the switch's sparam at $$corner wrote no $$file.txt"; exit 1; }; \
	    cp build/signoff/spelna_spdt.sim.sparam/spec/sparam/$$corner/$$file.txt build/plots/$$file.$$corner.txt; \
	  done; \
	done

# DATASHEET TABLES
# From the last sign-off run of make test, which must have run first.
datasheet-tables:
	python3 scripts/datasheet_tables.py . doc/datasheet_tables.rst

sizing:
	python3 sizing/device_sweep.py --out build/sizing

sizing-switch:
	python3 sizing/switch_device.py --out build/sizing_switch

# The coils are tuned on the core extracted with its wiring resistance, and the 77 GHz tone
# at ff_wcs and S22 are taken on the core extracted with capacitance alone, where their
# rows are judged. signoff extract writes both to one name, so they are taken in turn.
EXTRACTED := build/extracted/spelna_core.spice
CAPACITANCE := build/extracted/spelna_core_capacitance.spice

$(EXTRACTED) $(CAPACITANCE) &: build/spelna_core.gds build/spelna_core.spice signoff/spelna.toml signoff/spelna_wiring.toml
	signoff extract signoff/spelna.toml spelna_core
	mv $(EXTRACTED) $(CAPACITANCE)
	signoff extract signoff/spelna_wiring.toml spelna_core

tuning: $(EXTRACTED) $(CAPACITANCE) build/spelna_core_paths.inc
	python3 sizing/rf_tuning.py --out build/tuning --extracted $(EXTRACTED) --capacitance $(CAPACITANCE) \
	  --vary coils --quick --robust --generations 10 --population 14 --jobs 7 --spread 0.12

tuning-report: $(EXTRACTED) $(CAPACITANCE) build/spelna_core_paths.inc
	python3 sizing/rf_tuning.py --report-only --out build/tuning-report --extracted $(EXTRACTED) \
	  --capacitance $(CAPACITANCE) --vary coils --jobs 7

clean:
	rm -rf build
