storage: storage node charged from 0 V and through harvested-power steps, shunt and active part on the rectifier's Norton model

.include board.spice
.include ../spice/wurx_active.spice

* RECTIFIER MODEL
* Norton model of dickson4 behind match_rfh, fitted from its runs into 1.2 V and 1.32 V at
* typical: 15.2 uA at 1.2 V with 119 kohm at -10 dBm, 104.7 uA with 132 kohm at 0 dBm. Between
* them the current at 1.2 V is taken geometric in power (32.9 uA at -6 dBm) and the resistance
* linear (124 kohm). The level node carries the available power in dBm.
vlevel level 0 pwl(0 {plow} {tup} {plow} {tup + 10u} {phigh} {tdown} {phigh} {tdown + 10u} {plow})
brect 0 vstore i = 15.2u*6.89**((v(level) + 10)/10) + (1.2 - v(vstore))/(119k + 1.3k*(v(level) + 10))
con vstore 0 10p $ decoupling inside dickson4

* MACRO AND STORAGE
xshunt vstore vstore 0 vlimit
xactive rfa rfb vstore wake 0 wurx_active
xwstore vstore 0 cparasitic c=50f
xstore vstore 0 cstore

* QUIET BRANCH PORTS
rsrca pa 0 50
rsrcb pb 0 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch
cwake wake 0 50f

* vlimit's nodes carry nA, so every node gets 1 Tohm (1 pA per volt) to ground. The maximum
* step is 5 us. A run of an earlier vlimit stalled at a 2 us step, and this one gives the same
* figures at 5 us as at 1 us at every corner in a fifth of the time.
.option rshunt=1e12

.param plow=-10 phigh=-10 tup=1 tdown=1 vinit=0
.ic v(vstore)={vinit}

.control
* CHARGE AT -10 DBM, THEN STEPS TO 0 DBM AND BACK
* The steps wait until 12 ms, after the slowest charge to 1.2 V at -10 dBm (9.1 ms at slow).
alterparam tup = 12m
alterparam tdown = 14m
alterparam phigh = 0
reset
tran 5u 16m 0 5u uic
let reach = -1
meas tran reach when v(vstore)=1.2 cross=1
let low = -1
meas tran low min v(vstore) from=$&reach to=16m
if reach < 0 or low < 0
  set failed
end
let top = vecmax(v(vstore))
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(vstore)
set peak1 = $&top
set floor1 = $&low
echo "case -10 dBm and steps: reach $&reach s, peak $&top V, floor $&low V"
destroy all

* CHARGE AT -6 DBM
alterparam plow = -6
alterparam phigh = -6
alterparam tup = 1
alterparam tdown = 1
reset
tran 5u 5m 0 5u uic
let reach = -1
meas tran reach when v(vstore)=1.2 cross=1
let low = -1
meas tran low min v(vstore) from=$&reach to=5m
if reach < 0 or low < 0
  set failed
end
let top = vecmax(v(vstore))
set peak2 = $&top
set floor2 = $&low
echo "case -6 dBm: reach $&reach s, peak $&top V, floor $&low V"
destroy all

* CHARGE AT 0 DBM
alterparam plow = 0
alterparam phigh = 0
reset
tran 5u 2.5m 0 5u uic
let reach = -1
meas tran reach when v(vstore)=1.2 cross=1
let low = -1
meas tran low min v(vstore) from=$&reach to=2.5m
if reach < 0 or low < 0
  set failed
end
let top = vecmax(v(vstore))
set peak3 = $&top
set floor3 = $&low
echo "case 0 dBm: reach $&reach s, peak $&top V, floor $&low V"
destroy all

* START FROM 5 V AT 0 DBM
* The operating point is solved with VSTORE held at 5 V, because a start from all nodes at
* zero stops on the HBTs at the first time point. This case stays out of peak_v and floor_v.
alterparam vinit = 5
reset
tran 5u 8m 0 5u
let high = -1
meas tran high max v(vstore) from=7m to=8m
let low = -1
meas tran low min v(vstore) from=7m to=8m

if $?failed = 0
  let peak_v = max($peak1, max($peak2, $peak3))
  echo "peak_v = $&peak_v"
  let floor_v = min($floor1, min($floor2, $floor3))
  echo "floor_v = $&floor_v"
end
* The last millisecond must lie inside the range, so end_v is its extreme farthest from 1.2 V.
if high > 0 and low > 0
  if high - 1.2 > 1.2 - low
    let end_v = high
  else
    let end_v = low
  end
  echo "end_v = $&end_v"
end
.endc
.end
