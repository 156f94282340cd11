rect: rectifier output at -10 dBm into 240 kohm with the shunt regulator in place

.include board.spice

* HARVESTER PORT
* 50 ohm source, -10 dBm available (0.2 V peak open-circuit)
.param prf=-10
.param vpeak={2*sqrt(2*50*1m*10**(prf/10))}
vrf src 0 sin(0 {vpeak} 2.45g)
rsource src port 50
xmatch port rfh 0 match_rfh
cwire_rfh rfh 0 20f

* RECTIFIER, SHUNT AND LOAD
xrect rfh out 0 dickson4
xshunt out out 0 vlimit
cwire_out out 0 50f
rload out 0 240k

* START-UP PROBE
* The shunt's slow path settles in milliseconds, too long at 20 ps steps. A second vlimit, swept
* down from 1.45 V as in the shunt_dc bench, gives the voltage at which it carries the expected
* surplus (15.2 uA less the load), and the run starts there. An operating point of the probe
* alone landed on a starved state at ff with wcs passives.
* The probe leaves the deck before the transient, which then runs in little more than half
* the time.
.param probing=1
.if (probing == 1)
vprobe probe 0 1.45
xprobe probe probe 0 vlimit
.endif
vtarget target 0 10u

* The operating point of the whole deck fails at slow without help, so the shunt gate gets a
* guess and every node gets 1 Tohm.
.option rshunt=1e12
.nodeset v(xshunt.g)=0.5

.param vstart=1.26
.ic v(out)={vstart} v(xrect.o3)={0.75*vstart} v(xrect.o2)={0.5*vstart} v(xrect.o1)={0.25*vstart}
.ic v(xrect.x4)={0.875*vstart} v(xrect.x3)={0.625*vstart} v(xrect.x2)={0.375*vstart} v(xrect.x1)={0.125*vstart}

.control
dc vprobe 1.45 1.0 -1m
let surplus = -i(vprobe)
meas dc regulated when surplus=v(target) cross=1
if length(regulated) > 0
  alterparam vstart = $&regulated
end
alterparam probing = 0
reset

tran 20p 1.2u 0 20p
meas tran early avg v(out) from=0.4u to=0.8u
meas tran late avg v(out) from=0.8u to=1.2u

* Print nothing while the output still drifts by 4 mV/us between the centres of the windows.
if abs(late - early) < 1.6m
  let vout_v = late
  echo "vout_v = $&vout_v"
end
.endc
.end
