harvest_stress: surplus current with the storage node held at the device rating, harvester power stepped

.include board.spice
.include ../spice/wurx_active.spice

* HARVESTER PORT
* Six steps of 250 ns from 0 to +10 dBm, 2 dB apart, with 5 ns edges
.param amp0={2*sqrt(0.1*10**(0/10))}
.param amp2={2*sqrt(0.1*10**(2/10))}
.param amp4={2*sqrt(0.1*10**(4/10))}
.param amp6={2*sqrt(0.1*10**(6/10))}
.param amp8={2*sqrt(0.1*10**(8/10))}
.param amp10={2*sqrt(0.1*10**(10/10))}
venv env 0 pwl(0 {amp0} 250n {amp0} 255n {amp2} 500n {amp2} 505n {amp4} 750n {amp4} 755n {amp6}
+ 1000n {amp6} 1005n {amp8} 1250n {amp8} 1255n {amp10})
bsrc src 0 v=v(env)*sin(2*pi*2.45g*time)
rsource src port 50
xmatch port rfh 0 match_rfh
cwire_rfh rfh 0 20f

* BRANCH PORTS, NO RF
rsource_a porta 0 50
xmatch_a porta rfa 0 match_branch
rsource_b portb 0 50
xmatch_b portb rfb 0 match_branch
cwire_rfa rfa 0 20f
cwire_rfb rfb 0 20f

* MACRO
xrect rfh vstore 0 dickson4
xshunt vstore vstore 0 vlimit
xactive rfa rfb vstore wake 0 wurx_active
cwire_store vstore 0 50f
cwake wake 0 50f

* HELD STORAGE NODE
* The storage capacitor is replaced by a source at the rating. Current that the rectifier
* delivers beyond the shunt and the active part flows into it, and a positive average means
* that the free node would settle above the rating.
.param vrating=1.5
vhold vstore 0 {vrating}

.option rshunt=1e12
.ic v(xrect.o3)={0.75*vrating} v(xrect.o2)={0.5*vrating} v(xrect.o1)={0.25*vrating}
.ic v(xrect.x4)={0.875*vrating} v(xrect.x3)={0.625*vrating} v(xrect.x2)={0.375*vrating} v(xrect.x1)={0.125*vrating}

.control
* SHUNT STATE
* An operating point of the shunt can land on a starved branch, so the held current at the
* start of the transient is compared with a downward sweep from a solved point.
dc vhold 1.6 1.5 -10m
let swept = -i(vhold)
let swept_ua = swept[length(swept) - 1] * 1e6
echo "swept_ua = $&swept_ua"

save vstore rfh xrect.x1 xrect.x2 xrect.x3 xrect.x4 xrect.o1 xrect.o2 xrect.o3 vhold#branch
tran 20p 1.5u 0 20p
let drawn = -i(vhold)
let idle_ua = drawn[0] * 1e6
echo "idle_ua = $&idle_ua"

* RECTIFIER PAIRS
* Every shunt and active device lies between VSS and the held node. The rectifier's diodes
* and pump capacitors carry the RF swing, so their largest rated pair is taken at each step.
let x1 = v(xrect.x1)
let x2 = v(xrect.x2)
let x3 = v(xrect.x3)
let x4 = v(xrect.x4)
let o1 = v(xrect.o1)
let o2 = v(xrect.o2)
let o3 = v(xrect.o3)
let top = v(vstore)
let rf = v(rfh)
let stress = max(abs(x1), abs(x1 - o1))
let stress = max(stress, abs(o1 - x2))
let stress = max(stress, abs(x2 - o2))
let stress = max(stress, abs(o2 - x3))
let stress = max(stress, abs(x3 - o3))
let stress = max(stress, abs(o3 - x4))
let stress = max(stress, abs(x4 - top))
let stress = max(stress, abs(rf - x1))
let stress = max(stress, abs(rf - x2))
let stress = max(stress, abs(rf - x3))
let stress = max(stress, abs(rf - x4))
let stress = max(stress, abs(o1))
let stress = max(stress, abs(o2))
let stress = max(stress, abs(o3))

* EACH STEP
* Averaged over the last 100 ns of each step, 245 RF periods. The 50 ns before that window
* give the settling of the surplus.
compose power values 0 2 4 6 8 10
let surplus = power * 0
let rectifier = power * 0
let settle = 0
let index = 0
while index < 6
  let stop = (index + 1) * 250n
  let start = stop - 100n
  let before = start - 50n
  meas tran held avg i(vhold) from=$&start to=$&stop
  meas tran early avg i(vhold) from=$&before to=$&start
  let surplus[index] = held
  let settle = max(settle, abs(held - early))
  let window = (time ge start) * (time le stop)
  let rectifier[index] = vecmax(stress * window)
  let level = power[index]
  let surplus_ua = held * 1e6
  let rectifier_v = rectifier[index]
  echo "surplus_{$&level}dbm_ua = $&surplus_ua"
  echo "rectifier_{$&level}dbm_v = $&rectifier_v"
  let index = index + 1
end
let settle_ua = settle * 1e6
echo "settle_ua = $&settle_ua"

* RATING CROSSING
* Interpolated linearly in dB between the last step with a deficit and the first with a surplus
let index = 1
let found = 0
while index < 6
  if (found = 0) & (surplus[index - 1] <= 0) & (surplus[index] > 0)
    let fraction = surplus[index - 1] / (surplus[index - 1] - surplus[index])
    let limit_dbm = power[index - 1] + 2 * fraction
    let rectifier_limit_v = rectifier[index - 1] + fraction * (rectifier[index] - rectifier[index - 1])
    echo "limit_dbm = $&limit_dbm"
    echo "rectifier_limit_v = $&rectifier_limit_v"
    let found = 1
  end
  let index = index + 1
end
.endc
.end
