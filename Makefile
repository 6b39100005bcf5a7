CELLS := lna_stage_nm lna_stage_gain lna_bias
NETLISTS := $(CELLS:%=build/%.spice)
BENCHES := tran94 sparam noise p1db wakeup idle mirror
CORNER ?= tt
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist sim sizing tuning tuning-report test clean

MAKEFLAGS += --jobs=4

all: sim

netlist: $(NETLISTS)

build/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# MAIN JOB
# Each bench has its own run folder, so the benches run in parallel.
sim: $(BENCHES:%=sim-%)
	@echo; echo "SPELNA at $(CORNER), schematic (build/signoff/spelna.sim.BENCH/spec/table.md)"
	@head -n 2 build/signoff/spelna.sim.tran94/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/spelna.sim.$$bench/spec/table.md; done

sim-%: netlist
	@echo "simulating $* at $(CORNER)"
	@signoff sim signoff/spelna.toml $* --corner $(CORNER) > build/sim-$*.log 2>&1 || { cat build/sim-$*.log; exit 1; }
	@test -s build/signoff/spelna.sim.$*/spec/table.md || { cat build/sim-$*.log; echo "$* printed no table"; exit 1; }

# TESTS AND SIGN-OFF
# Every configuration is run whole. SIGNOFF FAIL or ERROR exits non-zero and fails the target
# after the pending list is printed.
test: netlist
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

sizing:
	python3 sizing/device_sweep.py --out build/sizing

# The search takes about 35 minutes with two ngspice runs at once.
tuning: netlist
	python3 sizing/rf_tuning.py --out build/tuning

tuning-report: netlist
	python3 sizing/rf_tuning.py --report-only --out build/tuning-report

clean:
	rm -rf build
