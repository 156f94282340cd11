CELLS := dickson4 vlimit envdet_pair subtractor schmitt iref
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
export PDK_ROOT ?= /opt/pdk

.PHONY: all netlists test unit signoff pending wake-starts common-corners harvest-0dbm standins noise

# MAIN JOB
all: netlists
	signoff sim signoff/wurx.toml wake --corner typ --out build/signoff/main
	cat build/signoff/main/spec/table.md

netlists: $(NETLISTS)

# xschem exits 0 on a broken schematic, so look for the subcircuit it should have written
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# CI
test: netlists unit signoff pending

unit:
	tclsh tests/measure.test
	tclsh tests/iref_loop.test

signoff: netlists
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# LONG RUNS OUTSIDE CI
# The wake bench started with the comparator forced each way, the common bench at the slow
# and fast corners, and the harvest bench at 0 dBm. Each is an RF run of 20 minutes or more.
wake-starts: netlists
	signoff sim signoff/wurx.toml wake_start_high --corner typ --out build/signoff/wake_start_high
	signoff sim signoff/wurx.toml wake_start_low --corner typ --out build/signoff/wake_start_low

common-corners: netlists
	signoff sim signoff/wurx.toml common --corner slow,fast --out build/signoff/common_corners

harvest-0dbm: netlists
	signoff sim signoff/wurx.toml harvest --corner typ,slow,fast --at prf=0 --out build/signoff/harvest_0dbm

# Rows that signoff run refuses, because their benches have no corner supply, one corner at a time
standins: netlists
	for corner in typ slow fast; do \
		signoff sim signoff/wurx.toml rect --corner $$corner --out build/signoff/rect_$$corner || exit 1; \
		signoff sim signoff/wurx.toml shunt_loop --corner $$corner --out build/signoff/shunt_loop_$$corner || exit 1; \
	done

# The input-referred noise estimate, which no binding row asks signoff run for
noise: netlists
	signoff sim signoff/wurx.toml noise --corner typ --out build/signoff/noise
