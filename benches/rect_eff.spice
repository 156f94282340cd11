rect_eff: rectifier efficiency at -10 dBm over a few loads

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

* Start each load near its output from the Norton fit (25.3 uA behind 119 kohm).
.param vstart={25.3u*119k*rl/(119k+rl)}
.ic v(out)={vstart} v(xrect.o3)={0.75*vstart} v(xrect.o2)={0.5*vstart} v(xrect.o1)={0.25*vstart}
.ic v(xrect.x4)={0.875*vstart} v(xrect.x3)={0.625*vstart} v(xrect.x2)={0.375*vstart} v(xrect.x1)={0.125*vstart}

.control
set best_power = 0
set loads = ( 70k 100k 130k )
foreach load $loads
  alterparam rl = $load
  reset
  tran 20p 3u 0 20p
  let power = v(out)*v(out)/@rload[resistance]
  meas tran early avg power from=2u to=2.5u
  meas tran late avg power from=2.5u to=3u
  if abs(late - early) < 0.02*late
    if late > $best_power
      set best_power = "$&late"
    end
  end
end

* 100 uW is available at -10 dBm.
let eff_pct = 100*$best_power/1e-4
if eff_pct > 0
  echo "eff_pct = $&eff_pct"
end
.endc
.end
