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

* The operating point of the whole deck fails at slow without help, so every node gets 1 Tohm.
.option rshunt=1e12

* The shunt's amplifier integrates, so an operating point from a guess on its gate alone leaves
* it off balance, and the storage node then drifts for microseconds. Every node of the shunt
* starts at the probe's value where the probe carried the surplus.
.param guided=0 n_a1=0 n_b=0 n_excess=0 n_clampgate=0 n_e=0 n_f=0 n_g=0 n_k2=0 n_kb=0 n_ks=0
+ n_n1=0 n_nb=0 n_p1=0 n_pb=0 n_r1=0 n_x0=0 n_x1=0 n_x2=0 n_x4=0 n_y1=0 n_y2=0 n_y3=0 n_y5=0
+ n_z1=0 n_z2=0 n_z3=0 n_z4=0 n_z5=0
.if (guided == 1)
.nodeset v(xshunt.a1)={n_a1} v(xshunt.b)={n_b} v(xshunt.excess)={n_excess}
+ v(xshunt.clampgate)={n_clampgate} v(xshunt.e)={n_e} v(xshunt.f)={n_f} v(xshunt.g)={n_g}
+ v(xshunt.k2)={n_k2} v(xshunt.kb)={n_kb} v(xshunt.ks)={n_ks} v(xshunt.n1)={n_n1}
+ v(xshunt.nb)={n_nb} v(xshunt.p1)={n_p1} v(xshunt.pb)={n_pb} v(xshunt.r1)={n_r1}
+ v(xshunt.x0)={n_x0} v(xshunt.x1)={n_x1} v(xshunt.x2)={n_x2} v(xshunt.x4)={n_x4}
+ v(xshunt.y1)={n_y1} v(xshunt.y2)={n_y2} v(xshunt.y3)={n_y3} v(xshunt.y5)={n_y5}
+ v(xshunt.z1)={n_z1} v(xshunt.z2)={n_z2} v(xshunt.z3)={n_z3} v(xshunt.z4)={n_z4}
+ v(xshunt.z5)={n_z5}
.endif

.param vstart=1.26
.ic v(out)={vstart} v(xrect.o3)={0.75*vstart} v(xrect.o2)={0.5*vstart} v(xrect.o1)={0.25*vstart}
.ic v(xrect.x4)={0.875*vstart} v(xrect.x3)={0.625*vstart} v(xrect.x2)={0.375*vstart} v(xrect.x1)={0.125*vstart}

.control
dc vprobe 1.45 1.0 -1m
let surplus = -i(vprobe)
meas dc regulated when surplus=v(target) cross=1
if length(regulated) > 0
  alterparam vstart = $&regulated
  foreach node a1 b clampgate excess e f g k2 kb ks n1 nb p1 pb r1 x0 x1 x2 x4 y1 y2 y3 y5 z1 z2 z3 z4 z5
    meas dc nodeval find v(xprobe.$node) when surplus=v(target) cross=1
    alterparam n_$node = $&nodeval
  end
  alterparam guided = 1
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
