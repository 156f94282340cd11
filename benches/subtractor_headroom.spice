* Subtractor tail headroom at the detectors' quiescent output level
.include ../build/netlist/iref.spice
.include ../build/netlist/envdet_pair.spice

* SUPPLY AND QUIET RF PORTS
vdd vdd 0 {vdd}
rterma rfa 0 50
rtermb rfb 0 50
cpada rfa 0 1p
cpadb rfb 0 1p

* REFERENCE, DETECTORS AND SUBTRACTOR
* The detectors set INA and INB at their own corner, and ISUB sinks the bias diode's current.
xref vdd 0 idet isub iref
xdet rfa rfb ina inb idet vdd 0 envdet_pair
xdut ina inb outa outb isub vdd 0 subtractor
bkelvin kelvin 0 v=temper+273.15

.control
op
let vt = 8.617333e-5 * v(kelvin)
let headroom = v(vdd) - v(xdut.tail)
let tail_headroom_vt = headroom / vt
let tail_headroom_mv = headroom * 1e3
let input_below_vdd_mv = (v(vdd) - (v(ina) + v(inb)) / 2) * 1e3
echo "tail_headroom_vt = $&tail_headroom_vt"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "input_below_vdd_mv = $&input_below_vdd_mv"
.endc
.end
