WURX envdet_pair bias bench, supply current against the reference current

* SUPPLY, REFERENCE AND QUIET RF PORTS
* The reference current comes from its own copy of the supply, so that the ammeter on VDD
* reads the pair alone.
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias 50n
rterma rfa 0 50
rtermb rfb 0 50

xdut rfa rfb outa outb ibias vdd 0 envdet_pair

* Each output drives a subtractor gate, which draws no current.
cloada outa 0 50f
cloadb outb 0 50f

.control
op
let supply = -i(vdd)
let reference = -i(vref)
let current_ratio = supply / (8 * reference)
let rep_offset_mv = (v(xdut.rep) - (v(outa) + v(outb)) / 2) * 1000
let supply_na = supply * 1e9
echo "current_ratio = $&current_ratio"
echo "supply_na = $&supply_na"
echo "rep_offset_mv = $&rep_offset_mv"
.endc
.end
