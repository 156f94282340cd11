WURX branch stress bench, a strong tone on branch A alone
.param pbranch=-10
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice

* SOURCES
* The level expressions carry no space, because signoff's check for a swept parameter stops
* reading an expression at the first blank and would miss pbranch.
.param freq=2.45g
.param vbranch={2*sqrt(0.1*10**(pbranch/10))}
.param vharvest={2*sqrt(0.1*10**(pharvest/10))}
vsrca srca 0 sin(0 {vbranch} {freq})
vsrch srch 0 sin(0 {vharvest} {freq})

* BOARD
rsrca srca pa 50
rsrcb pb 0 50
rsrch srch ph 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch
xmatchh ph rfh 0 match_rfh
xstore vstore 0 cstore
.ic v(vstore)={vdd}

* SOLVER
.option chgtol=1e-12 trtol=15

* MACRO AND WAKE LOAD
xdut rfh rfa rfb vstore wake 0 wurx
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

.save v(rfa) v(rfb) v(vstore) v(wake)
.save v(xdut.xactive.outa) v(xdut.xactive.outb) v(xdut.xactive.suba) v(xdut.xactive.subb)
.save v(xdut.xactive.idet) v(xdut.xactive.isub)
.save v(xdut.xactive.xenv.ga) v(xdut.xactive.xenv.gb) v(xdut.xactive.xenv.rep) v(xdut.xactive.xenv.sense)
.save v(xdut.xactive.xsub.tail) v(xdut.xactive.xsub.cascode_a) v(xdut.xactive.xsub.cascode_b)

.control
tran 1n 2.5u 0 20p

* SETTLING
meas tran out_early avg v(xdut.xactive.outa) from=1.5u to=2u
meas tran out_late avg v(xdut.xactive.outa) from=2u to=2.5u
meas tran gate_pp pp v(xdut.xactive.xenv.ga) from=1.5u to=2.5u
meas tran gate_avg avg v(xdut.xactive.xenv.ga) from=1.5u to=2.5u
meas tran wake_avg avg v(wake) from=2u to=2.5u

* NODES
let top = v(vstore)
let rfa = v(rfa)
let rfb = v(rfb)
let ga = v(xdut.xactive.xenv.ga)
let gb = v(xdut.xactive.xenv.gb)
let outa = v(xdut.xactive.outa)
let outb = v(xdut.xactive.outb)
let idet = v(xdut.xactive.idet)
let rep = v(xdut.xactive.xenv.rep)
let sense = v(xdut.xactive.xenv.sense)
let isub = v(xdut.xactive.isub)
let tail = v(xdut.xactive.xsub.tail)
let suba = v(xdut.xactive.suba)
let subb = v(xdut.xactive.subb)
let casa = v(xdut.xactive.xsub.cascode_a)
let casb = v(xdut.xactive.xsub.cascode_b)

* STRESS
* The 1.5 V rating covers gate-source, gate-drain and drain-source of every MOS and the plates
* of every cap_cmim. Each pair is taken over the last microsecond alone, so the ring-up of the
* board match does not count.
* The comparator and the reference are not taken, because every node of theirs lies between
* VSS and VSTORE, and the rectifier and the shunt are the harvest bench's.
let last = time ge 1.5u

* Input pair, gate to VSS, gate to drain and drain to VSS
let pair_gs = vecmax(abs(ga) * last)
let pair_gs = max(pair_gs, vecmax(abs(gb) * last))
let pair_gd = vecmax(abs(ga - outa) * last)
let pair_gd = max(pair_gd, vecmax(abs(gb - outb) * last))
let pair_ds = vecmax(abs(outa) * last)
let pair_ds = max(pair_ds, vecmax(abs(outb) * last))

* Coupling capacitors between the branch pin and the gate
let coupling = vecmax(abs(ga - rfa) * last)
let coupling = max(coupling, vecmax(abs(gb - rfb) * last))

* Diode loads and the filter capacitors across them
let loads = vecmax(abs(top - outa) * last)
let loads = max(loads, vecmax(abs(top - outb) * last))

* Bias replica of the detector
let bias = vecmax(abs(idet) * last)
let bias = max(bias, vecmax(abs(idet - rep) * last))
let bias = max(bias, vecmax(abs(rep) * last))
let bias = max(bias, vecmax(abs(top - rep) * last))
let bias = max(bias, vecmax(abs(rep - sense) * last))
let bias = max(bias, vecmax(abs(top - sense) * last))
let bias = max(bias, vecmax(abs(sense) * last))
let bias = max(bias, vecmax(abs(sense - idet) * last))

* Subtractor, tail and its mirror, input pair, cascoded diode loads
let subtract = vecmax(abs(top - isub) * last)
let subtract = max(subtract, vecmax(abs(isub - tail) * last))
let subtract = max(subtract, vecmax(abs(top - tail) * last))
let subtract = max(subtract, vecmax(abs(outa - tail) * last))
let subtract = max(subtract, vecmax(abs(outb - tail) * last))
let subtract = max(subtract, vecmax(abs(outa - suba) * last))
let subtract = max(subtract, vecmax(abs(outb - subb) * last))
let subtract = max(subtract, vecmax(abs(suba - tail) * last))
let subtract = max(subtract, vecmax(abs(subb - tail) * last))
let subtract = max(subtract, vecmax(abs(suba - casa) * last))
let subtract = max(subtract, vecmax(abs(subb - casb) * last))
let subtract = max(subtract, vecmax(abs(suba) * last))
let subtract = max(subtract, vecmax(abs(subb) * last))
let subtract = max(subtract, vecmax(abs(casa) * last))
let subtract = max(subtract, vecmax(abs(casb) * last))

let max_device_v = max(pair_gs, pair_gd)
let max_device_v = max(max_device_v, pair_ds)
let max_device_v = max(max_device_v, coupling)
let max_device_v = max(max_device_v, loads)
let max_device_v = max(max_device_v, bias)
let max_device_v = max(max_device_v, subtract)

* A failed measure keeps an old value, so the figures are printed only when every one measured.
if (length(out_early) > 0) & (length(out_late) > 0) & (length(gate_pp) > 0) & (length(gate_avg) > 0) & (length(wake_avg) > 0)
  let gate_swing_v = gate_pp / 2
  let gate_mean_v = gate_avg
  let out_drift_mv = (out_late - out_early) * 1e3
  let pair_gs_v = pair_gs
  let pair_gd_v = pair_gd
  let pair_ds_v = pair_ds
  let coupling_v = coupling
  let load_v = loads
  let bias_v = bias
  let subtractor_v = subtract
  let wake_v = wake_avg
  echo "max_device_v = $&max_device_v"
  echo "gate_swing_v = $&gate_swing_v"
  echo "gate_mean_v = $&gate_mean_v"
  echo "pair_gs_v = $&pair_gs_v"
  echo "pair_gd_v = $&pair_gd_v"
  echo "pair_ds_v = $&pair_ds_v"
  echo "coupling_v = $&coupling_v"
  echo "load_v = $&load_v"
  echo "bias_v = $&bias_v"
  echo "subtractor_v = $&subtractor_v"
  echo "out_drift_mv = $&out_drift_mv"
  echo "wake_v = $&wake_v"
end
.endc
.end
