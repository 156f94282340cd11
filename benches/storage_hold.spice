storage_hold: a slow charge onto 1 uF and a release from a held storage node, shunt and active part on the rectifier's Norton model

.include board.spice
.include ../spice/wurx_active.spice

* NORTON FITS
* The storage bench's fits at -10 dBm, current into 1.2 V and output resistance.
.param fitset = {vdd < 1.14 ? -1 : (vdd > 1.26 ? 1 : 0)}
.param i10 = {fitset < 0 ? 12.76u : (fitset > 0 ? 17.95u : 15.16u)}
.param r10 = {fitset < 0 ? 126.9k : (fitset > 0 ? 117.7k : 120.0k)}

* RECTIFIER AT -10 DBM
brect 0 vstore i = i10 + (1.2 - v(vstore))/r10
con vstore 0 10p $ decoupling inside dickson4

* MACRO AND STORAGE
xshunt vstore vstore 0 vlimit
xactive rfa rfb vstore wake 0 wurx_active
xwstore vstore 0 cparasitic c=50f
.param cboard = 1u
xstore vstore 0 cstore c={cboard}

* QUIET BRANCH PORTS
rsrca pa 0 50
rsrcb pb 0 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch
cwake wake 0 50f

* HOLD
* A supply of 1.32 V through 1 ohm, connected while hold is 1 and let go over 1 us.
vhold hold 0 dc 0
bhold 0 vstore i = v(hold)*(1.32 - v(vstore))

* TIMER FROM THE FIRST 1.2 V
varmed armed 0 dc 1
bflag 0 flag i = v(armed)*(v(vstore) > 1.2 && v(flag) < 1 ? 1u : 0)
cflag flag 0 1p
btimer 0 timer i = v(flag) > 0.5 ? 1 : 0
ctimer timer 0 1

.option rshunt=1e12

.param vinit=0
.ic v(vstore)={vinit}
.save v(vstore) v(timer)

.control
define wmax(vec, t, a, b) vecmax(vec - 1e3*((t lt a) + (t gt b)))
define wmin(vec, t, a, b) vecmin(vec + 1e3*((t lt a) + (t gt b)))
set step = 20u

* CHARGE ONTO 1 UF
* 1 uF at -10 dBm crosses the range below 0.8 V, where the shunt's reference cannot stand,
* over tens of milliseconds. The run ends 20 ms after the first 1.2 V, or at 250 ms.
stop when v(timer) > 20m
tran $step 250m 0 $step uic
let last = length(time) - 1
let end_at = time[last]
let fill_high = wmax(v(vstore), time, end_at - 5m, end_at)
let fill_low = wmin(v(vstore), time, end_at - 5m, end_at)
if v(timer)[last] gt 19.9m
  let reach = time[last] - v(timer)[last]
  echo "fill: 1.2 V at $&reach s"
else
  echo "fill: VSTORE never reached 1.2 V in $&end_at s"
end
if fill_high - 1.2 > 1.2 - fill_low
  let fill_v = fill_high
else
  let fill_v = fill_low
end
let fill_spread_mv = 1e3*(fill_high - fill_low)
echo "fill: $&fill_spread_mv mV over the last 5 ms"
echo "fill_v = $&fill_v"
destroy all

* RELEASE ONTO 100 NF AFTER A 10 MS HOLD AT 1.32 V
* The operating point is solved with the node held, and the hold lets go at 10 ms.
alterparam cboard = 100n
alterparam vinit = 1.32
reset
alter varmed dc = 0
alter vhold pwl = [ 0 1 10m 1 10.001m 0 ]
delete all
tran $step 40m 0 $step
let release_floor_v = wmin(v(vstore), time, 10.001m, 40m)
let release_high = wmax(v(vstore), time, 35m, 40m)
let release_low = wmin(v(vstore), time, 35m, 40m)
if release_high - 1.2 > 1.2 - release_low
  let release_v = release_high
else
  let release_v = release_low
end
let release_spread_mv = 1e3*(release_high - release_low)
echo "release: $&release_spread_mv mV over the last 5 ms"
echo "release_floor_v = $&release_floor_v"
echo "release_v = $&release_v"
.endc
.end
