CELLS := dickson4 vlimit envdet_pair subtractor schmitt iref
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on a broken schematic, so look for the subcircuit it should have written
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
