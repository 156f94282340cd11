WURX rectifier output against load, at the harvester power prf
.include board.spice

* HARVESTER PORT
.param prf=-10
.param pavail={1m*10**(prf/10)}
.param vpeak={2*sqrt(2*50*pavail)}
vrf src 0 sin(0 {vpeak} 2.45g)
rsource src port 50
xmatch port rfh 0 match_rfh
cwire_rfh rfh 0 20f

* RECTIFIER AND LOAD
xrect rfh out 0 dickson4
cwire_out out 0 50f
.param rl=100k
rload out 0 {rl}

* Each load starts where a source of 119 kohm, the fit at -10 dBm, would put it, scaled from the
* last load's settled output. The first load settles from any start.
.param vstart=0.5
.ic v(out)={vstart} v(xrect.o3)={0.75*vstart} v(xrect.o2)={0.5*vstart} v(xrect.o1)={0.25*vstart}
.ic v(xrect.x4)={0.875*vstart} v(xrect.x3)={0.625*vstart} v(xrect.x2)={0.375*vstart} v(xrect.x1)={0.125*vstart}

.control
let source_ohm = 119k
let previous_ohm = 30k
let previous_v = 25.3u * 119k * 30k / (119k + 30k)
echo "load_ohm vout_v" > curve.txt
foreach load 30k 60k 120k 240k 480k
  alterparam rl = $load
  let load_ohm = $load
  let start = previous_v * load_ohm / (source_ohm + load_ohm) * (source_ohm + previous_ohm) / previous_ohm
  alterparam vstart = $&start
  reset
  tran 20p 3u 0 20p
  meas tran early avg v(out) from=2u to=2.5u
  meas tran late avg v(out) from=2.5u to=3u
  if abs(late - early) < 0.01 * late
    echo "$load $&late" >> curve.txt
  else
    echo "not settled at $load: $&early V, then $&late V" >> curve.txt
  end
  let previous_ohm = load_ohm
  let previous_v = late
end
.endc
.end
