storage: storage node charged from 0 V and through harvested-power steps, shunt and active part on the rectifier's Norton model

.include board.spice
.include ../spice/wurx_active.spice

* NORTON FITS
* Current of dickson4 behind match_rfh into 1.2 V, and its output resistance from 1.2 to 1.32 V.
* Each corner's runs: `signoff sim signoff/wurx.toml rect_curve --corner CORNER --at prf=-10,-6,0`
* on the sources of commit 2a61ead, 2026-12-24, the fast corner in three commands of one power.
* | corner | -10 dBm | -6 dBm | 0 dBm |
* |---|---|---|---|
* | typical | 15.16 uA, 120.0 kohm | 38.09 uA, 132.0 kohm | 104.69 uA, 131.6 kohm |
* | slow | 12.76 uA, 126.9 kohm | 35.20 uA, 134.2 kohm | 100.87 uA, 129.5 kohm |
* | fast | 17.95 uA, 117.7 kohm | 41.18 uA, 118.3 kohm | 108.83 uA, 119.0 kohm |
* signoff sets a corner by its model libraries, .temp and the parameter vdd (1.08 V slow, 1.2 V
* typical, 1.32 V fast). This deck applies no supply, so vdd only picks the set. A corner whose
* supply does not name its process, as at the crossings, must set fitset in its params.
.param fitset = {vdd < 1.14 ? -1 : (vdd > 1.26 ? 1 : 0)}
.param i10 = {fitset < 0 ? 12.76u : (fitset > 0 ? 17.95u : 15.16u)}
.param i6 = {fitset < 0 ? 35.20u : (fitset > 0 ? 41.18u : 38.09u)}
.param i0 = {fitset < 0 ? 100.87u : (fitset > 0 ? 108.83u : 104.69u)}
.param r10 = {fitset < 0 ? 126.9k : (fitset > 0 ? 117.7k : 120.0k)}
.param r6 = {fitset < 0 ? 134.2k : (fitset > 0 ? 118.3k : 132.0k)}
.param r0 = {fitset < 0 ? 129.5k : (fitset > 0 ? 119.0k : 131.6k)}

* RECTIFIER MODEL
* The level node carries the available power in dBm. Between fitted powers the current at 1.2 V
* is interpolated geometrically in dBm and the resistance linearly.
vpower power 0 dc -10
vjump jump 0 dc 10 $ the step to 0 dBm and back, in the first case only
blevel level 0 v = v(power) + v(jump)*(max(0, min(1, (v(timer) - 4m)/10u)) - max(0, min(1, (v(timer) - 6m)/10u)))
brect 0 vstore i = (v(level) < -6 ? i10*pow(i6/i10, (v(level) + 10)/4) : i6*pow(i0/i6, (v(level) + 6)/6))
+ + (1.2 - v(vstore))/(v(level) < -6 ? r10 + (r6 - r10)*(v(level) + 10)/4 : r6 + (r0 - r6)*(v(level) + 6)/6)
con vstore 0 10p $ decoupling inside dickson4

* MACRO AND STORAGE
xshunt vstore vstore 0 vlimit
xactive rfa rfb vstore wake 0 wurx_active
xwstore vstore 0 cparasitic c=50f
xstore vstore board cstore
rboard board 0 1m $ 1 Tohm takes the board capacitor off

* QUIET BRANCH PORTS
rsrca pa 0 50
rsrcb pb 0 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch
cwake wake 0 50f

* TIMER FROM THE FIRST 1.2 V
* flag latches within 1 us of VSTORE first passing 1.2 V, and timer then rises at 1 V/s, so each
* case is timed from that moment in its own sample. A power step at level comes 4 ms after it and
* the step back 2 ms later.
varmed armed 0 dc 1 $ 0 keeps the timer at zero
bflag 0 flag i = v(armed)*(v(vstore) > 1.2 && v(flag) < 1 ? 1u : 0)
cflag flag 0 1p
btimer 0 timer i = v(flag) > 0.5 ? 1 : 0
ctimer timer 0 1

* vlimit's nodes carry nA, so every node gets 1 Tohm (1 pA per volt) to ground.
.option rshunt=1e12

* DEVICE VOLTAGES
* The rectifier is only a Norton model here, so VSTORE against VSS stands for its devices, and
* the harvest bench reads the real ones with the RF on them. For the shunt and its clamp the
* bench takes the largest voltage between any two of VSTORE, VSS, b, e and g, which bounds
* every device only while vlimit's other nodes stay between VSS and VSTORE. It reaches no other
* node, so that it runs on any vlimit with these three.

.param vinit=0
.ic v(vstore)={vinit}
.save v(vstore) v(xshunt.b) v(xshunt.e) v(xshunt.g) v(timer)

.control
define wmax(vec, t, a, b) vecmax(vec - 1e3*((t lt a) + (t gt b)))
define wmin(vec, t, a, b) vecmin(vec + 1e3*((t lt a) + (t gt b)))
define upper(x, y) ((x + y + abs(x - y))/2)
define lower(x, y) ((x + y - abs(x - y))/2)
* At a largest step of 5 us every figure moved by 1.3 mV or less at typical, in 60% more time.
set step = 20u
set wr_singlescale
set wr_vecnames
set peak = 0
set floor = 10
set ripple = 0
set span = 0

* CHARGE AT -10 DBM, THEN 0 DBM AND BACK
stop when v(timer) > 9m
tran $step 60m 0 $step uic
let last = length(time) - 1
let reach = time[last] - v(timer)[last]
if v(timer)[last] gt 8.9m
  let up_at = reach + 4m
  let down_at = reach + 6m
  let end_at = time[last]
  let low = wmin(v(vstore), time, reach, end_at)
  let settled_low = wmax(v(vstore), time, up_at - 1m, up_at) - wmin(v(vstore), time, up_at - 1m, up_at)
  let settled_high = wmax(v(vstore), time, down_at - 1m, down_at) - wmin(v(vstore), time, down_at - 1m, down_at)
  let settled_back = wmax(v(vstore), time, end_at - 1m, end_at) - wmin(v(vstore), time, end_at - 1m, end_at)
  let worst = upper(settled_low, upper(settled_high, settled_back))
  set floor = $&low
  set ripple = $&worst
  set reach = $&reach
  echo "steps: 1.2 V at $&reach s, 0 dBm at $&up_at s, -10 dBm at $&down_at s, floor $&low V"
  echo "steps: ripple $&settled_low V at -10 dBm, $&settled_high V at 0 dBm, $&settled_back V back at -10 dBm"
else
  set failed
  set reach = 60m
  echo "steps: VSTORE never reached 1.2 V at -10 dBm"
end
let top = vecmax(v(vstore))
let high = upper(upper(v(vstore), v(xshunt.g)), upper(v(xshunt.b), upper(v(xshunt.e), 0)))
let low = lower(lower(v(vstore), v(xshunt.g)), lower(v(xshunt.b), lower(v(xshunt.e), 0)))
let across = vecmax(high - low)
set peak = $&top
set span = $&across
wrdata steps.txt v(vstore)
destroy all

* CHARGES AT -6 AND 0 DBM
* More power reaches 1.2 V sooner, so each charge is given as long as the -10 dBm one.
alter vjump dc = 0
foreach level -6 0
  alter vpower dc = $level
  delete all
  stop when v(timer) > 3m
  let stop_at = $reach + 3m
  tran $step $&stop_at 0 $step uic
  let last = length(time) - 1
  if v(timer)[last] gt 2.9m
    let reach = time[last] - v(timer)[last]
    let end_at = time[last]
    let low = wmin(v(vstore), time, reach, end_at)
    let settled = wmax(v(vstore), time, end_at - 1m, end_at) - wmin(v(vstore), time, end_at - 1m, end_at)
    let floor = lower($floor, low)
    let ripple = upper($ripple, settled)
    set floor = $&floor
    set ripple = $&ripple
    echo "charge at $level dBm: 1.2 V at $&reach s, then down to $&low V"
  else
    set failed
    echo "charge at $level dBm: VSTORE did not reach 1.2 V 3 ms before the end"
  end
  let top = upper($peak, vecmax(v(vstore)))
  let high = upper(upper(v(vstore), v(xshunt.g)), upper(v(xshunt.b), upper(v(xshunt.e), 0)))
  let low = lower(lower(v(vstore), v(xshunt.g)), lower(v(xshunt.b), lower(v(xshunt.e), 0)))
  let across = upper($span, vecmax(high - low))
  set peak = $&top
  set span = $&across
  destroy all
  end

* ON-CHIP CAPACITANCE ONLY, -10 DBM
alter vpower dc = -10
alter varmed dc = 0
alter rboard = 1e12
delete all
* A first step of 20 us takes the node from 0 V past its range on 10 pF, and the HBTs then stop
* the run at its first time point in some samples, so this case starts with 10 ns steps.
tran 10n 3m 0 $step uic
let onchip_high = wmax(v(vstore), time, 2m, 3m)
let onchip_low = wmin(v(vstore), time, 2m, 3m)
let high = upper(upper(v(vstore), v(xshunt.g)), upper(v(xshunt.b), upper(v(xshunt.e), 0)))
let low = lower(lower(v(vstore), v(xshunt.g)), lower(v(xshunt.b), lower(v(xshunt.e), 0)))
let across = upper($span, vecmax(high - low))
set span = $&across
if onchip_high - 1.2 > 1.2 - onchip_low
  let onchip_v = onchip_high
else
  let onchip_v = onchip_low
end
let onchip_ripple_mv = 1e3*(onchip_high - onchip_low)
echo "onchip_v = $&onchip_v"
echo "onchip_ripple_mv = $&onchip_ripple_mv"
destroy all

* START FROM 5 V AT 0 DBM
* The operating point is solved with VSTORE held at 5 V, because a start from all nodes at
* zero stops on the HBTs at the first time point.
alterparam vinit = 5
reset
alter vpower dc = 0
alter vjump dc = 0
alter varmed dc = 0
tran $step 8m 0 $step
let end_high = wmax(v(vstore), time, 7m, 8m)
let end_low = wmin(v(vstore), time, 7m, 8m)
if end_high - 1.2 > 1.2 - end_low
  let end_v = end_high
else
  let end_v = end_low
end
echo "end_v = $&end_v"
let ripple = upper($ripple, end_high - end_low)
set ripple = $&ripple

* FIGURES
echo "peak_v = $peak"
let max_device_v = $span
echo "max_device_v = $&max_device_v"
if $?failed = 0
  let floor_v = $floor
  let ripple_mv = 1e3*$ripple
  echo "floor_v = $&floor_v"
  echo "ripple_mv = $&ripple_mv"
end
.endc
.end
