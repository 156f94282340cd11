WURX rectifier current into held output voltages, at the harvester power prf
.include board.spice

* HARVESTER PORT
.param prf=-10
.param pavail={1m*10**(prf/10)}
.param vpeak={2*sqrt(2*50*pavail)}
vrf src 0 sin(0 {vpeak} 2.45g)
rsource src port 50
xmatch port rfh 0 match_rfh
cwire_rfh rfh 0 20f

* RECTIFIER AND HELD OUTPUT
* The output is held at each voltage of the storage range in turn, so the Norton fits read the
* current at 1.2 V and the slope from 1.2 to 1.32 V directly, at any power.
xrect rfh out 0 dickson4
cwire_out out 0 50f
.param vhold=1.2
vhold out 0 {vhold}

* The pump nodes start on an even ladder below the held output.
.ic v(xrect.o3)={0.75*vhold} v(xrect.o2)={0.5*vhold} v(xrect.o1)={0.25*vhold}
.ic v(xrect.x4)={0.875*vhold} v(xrect.x3)={0.625*vhold} v(xrect.x2)={0.375*vhold} v(xrect.x1)={0.125*vhold}

.control
echo "load_ohm vout_v" > curve.txt
foreach level 1.08 1.2 1.32
  alterparam vhold = $level
  reset
  tran 20p 3u 0 20p
  meas tran early avg i(vhold) from=2u to=2.5u
  meas tran late avg i(vhold) from=2.5u to=3u
  if abs(late - early) < 0.01 * abs(late)
    if late > 0
      let load = $level / late
      echo "$&load $level" >> curve.txt
    else
      echo "no current at $level V: $&late A" >> curve.txt
    end
  else
    echo "not settled at $level V: $&early A, then $&late A" >> curve.txt
  end
end
.endc
.end
