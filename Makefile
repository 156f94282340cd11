CELLS := dickson4 vlimit envdet_pair subtractor schmitt iref
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := envdet_pair subtractor
MERGED := $(LAYOUTS:%=build/merged/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3

.PHONY: all netlists layouts layout-plots schematic-plots plots test unit signoff pending wake-starts common-corners harvest-0dbm offset-300 crossings bias noise sensitivity threshold-split antenna-banks absmax slice overvoltage

# MAIN JOB
all: netlists layouts
	signoff sim signoff/wurx.toml wake --corner typ --out build/signoff/main
	cat build/signoff/main/spec/table.md

netlists: $(NETLISTS)

# xschem exits 0 on a broken schematic, so look for the subcircuit it should have written
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LAYOUT
# Each script draws its cell in Magic and writes build/layout/CELL.gds.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layouts: $(LAYOUTS:%=build/layout/%.gds) $(MERGED)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "no layout $@"; exit 1; }

# Extracted netlists with the fingers of each device merged, which the whole-macro benches take
build/merged/%.spice: build/layout/%.gds build/netlist/%.spice layout/merge_fingers.tcl
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* >build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	tclsh layout/merge_fingers.tcl build/extracted/$*.spice >$@

# Pictures of the drawn cells for the datasheet, committed
layout-plots: $(LAYOUTS:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/layout/%.gds layout/png.py
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/png.py $< $@ $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# Pictures of the schematics, committed. xschem writes SVG without a display, and
# rsvg-convert (Debian package librsvg2-bin) makes the PNG. vlimit is left out because
# its 59 devices spread over a sheet about 6600 units wide, which stays readable only
# in a picture far larger than the others.
SCHEMATIC_PLOTS := envdet_pair subtractor dickson4 iref schmitt

schematic-plots: $(SCHEMATIC_PLOTS:%=doc/plots/%_schematic.png)

doc/plots/%_schematic.png: xschem/%.sch xschem/png.tcl xschem/xschemrc
	@mkdir -p doc/plots build/plots $(HOME)/.xschem
	@rm -f build/plots/$*.svg
	xschem -q -x --rcfile xschem/xschemrc --tcl 'set dark_colorscheme 0' --command 'source xschem/png.tcl; plot $< build/plots/$*.svg' $< >build/plots/$*.log 2>&1
	@test -s build/plots/$*.svg || { cat build/plots/$*.log; echo "no picture of $*"; exit 1; }
	rsvg-convert -b white -o $@ build/plots/$*.svg

# The datasheet's curves, committed. Matplotlib is Debian's python3-matplotlib.
PLOTS := build/signoff/plots
PLOT_PYTHON ?= /usr/bin/python3
plots: netlists layouts
	signoff sim signoff/wurx.toml wake trip model --corner typ --samples 0 -j 3 --out $(PLOTS)/typ
	signoff sim signoff/wurx.toml model --corner slow,fast -j 2 --out $(PLOTS)/corners
	# The storage rows are open, so this call exits non-zero, and the plot script checks its files.
	-signoff sim signoff/wurx.toml storage --corner typ,fast --samples 0 -j 2 --out $(PLOTS)/storage
	signoff sim signoff/wurx.toml detector_diff --corner typ --at pbranch=-45,-40,-35,-30,-25 -j 5 --out $(PLOTS)/detector
	signoff sim signoff/wurx.toml rect_curve --corner typ --at prf=-15,-10,-5 -j 3 --out $(PLOTS)/rect
	$(PLOT_PYTHON) model/plots.py $(PLOTS) doc/plots $(ANTENNA_IMBALANCE_DB)

# CI
test: netlists layouts unit signoff pending

unit:
	tclsh tests/measure.test
	tclsh tests/iref_loop.test
	tclsh tests/merge_fingers.test
	python3 tests/model_test.py

signoff: netlists layouts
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
wake-starts: netlists layouts
	signoff sim signoff/wurx.toml wake_start_high wake_start_low --corner typ --out build/signoff/wake_starts

common-corners: netlists layouts
	signoff sim signoff/wurx.toml common --corner slow,fast --out build/signoff/common_corners

harvest-0dbm: netlists layouts
	signoff sim signoff/wurx.toml harvest --corner typ,slow,fast --at prf=0 -j 3 --out build/signoff/harvest_0dbm

# Absolute maximum input powers, the harvester against a storage node held at 1.5 V and a tone on branch A.
# The held deck has no supply, so signoff takes its corners one call at a time. The fast corner
# passes the rating below 0 dBm on the branch and gets one lower point.
absmax: netlists layouts
	for corner in typ slow fast; do \
		signoff sim signoff/wurx.toml harvest_stress --corner $$corner --out build/signoff/absmax/harvest_$$corner || exit 1; \
	done
	signoff sim signoff/wurx.toml branch_stress --corner typ,slow,fast --at pbranch=0,5,10 -j 2 --out build/signoff/absmax/branch
	signoff sim signoff/wurx.toml branch_stress --corner fast --at pbranch=-5 --out build/signoff/absmax/branch_fast

# The offset over 300 samples, for a sigma with a 4% standard error
offset-300: netlists layouts
	signoff sim signoff/wurx.toml trip --corner typ --samples 300 -j 4 --out build/signoff/offset_300

# Each block's shortest bench at the crossings of the operating range
crossings: netlists layouts
	signoff sim signoff/extra/crossings.toml trip startup iref_loop shunt_dc shunt_loop storage storage_hold rect --corner fast_low,slow_bcs,fast_wcs --samples 0 -j 2 --out build/signoff/crossings

# The model at every corner, and the stronger branch's power at which WAKE sets against the
# branch imbalance, with the antenna bench's imbalance (rf_imbalance_db at typ) as one more point
ANTENNA_IMBALANCE_DB ?= 4.05
sensitivity: netlists layouts
	signoff sim signoff/wurx.toml model --corner typ,slow,fast -j 3 --out build/signoff/sensitivity
	python3 model/study.py sensitivity $(foreach corner,typ slow fast,build/signoff/sensitivity/spec/model/$(corner)/model.json) --imbalance=$(ANTENNA_IMBALANCE_DB)

# The wake threshold's error split among detector mismatch, decision offset, hysteresis and noise
SPLIT := build/signoff/threshold_split
threshold-split: netlists layouts
	signoff sim signoff/wurx.toml detector_offset trip --corner typ --samples 50 -j 4 --out $(SPLIT)/samples
	signoff sim signoff/wurx.toml model noise --corner typ -j 2 --out $(SPLIT)/typ
	python3 model/study.py split $(SPLIT)/typ/spec/model/typ/model.json '$(SPLIT)/samples/spec/detector_offset/typ_sample_*/run.log' '$(SPLIT)/samples/spec/trip/typ_sample_*/post.log' $(SPLIT)/typ/spec/noise/typ/run.log

# Small-signal split and loss of the antenna bench's banks at every corner
antenna-banks: netlists layouts
	signoff sim signoff/wurx.toml antenna_banks --corner typ,slow,fast -j 3 --out build/signoff/antenna_banks

# Detector current and gm/Id of each pair, on the schematic
bias: netlists
	signoff sim signoff/wurx.toml bias --corner typ,slow,fast --schematic --out build/signoff/bias

# The input-referred noise estimate, which no binding row asks signoff run for
noise: netlists layouts
	signoff sim signoff/wurx.toml noise --corner typ --out build/signoff/noise

# A 0.3 us slice of the typical wake bench, whose analysis time gauges the cost of a whole-macro step
slice: netlists layouts
	bash -c 'time signoff sim signoff/wurx.toml wake_slice --corner typ --samples 0 --out build/signoff/slice'

# vlimit's operating point at 5 V at every corner, from which the datasheet names the devices past their rating
# The deck has no supply, so signoff takes its corners one call at a time.
overvoltage: netlists
	for corner in typ slow fast; do \
		signoff sim signoff/wurx.toml shunt_5v --corner $$corner --out build/signoff/overvoltage/$$corner || exit 1; \
	done
