WURX antenna bench, the mirror image through the divider and the offset banks after the identifier
* The banks split the identifier by only about 4 dB, so the antenna runs 18 dB above a branch row.
.param pantenna=-12
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice

* ENVELOPES
* The identifier is on in the 0.5 us lead-in, the mirror image from 0.5 us. Edges of 20 ns.
venvi envi 0 pwl(0 1 0.5u 1 0.52u 0)
venvm envm 0 pwl(0 0 0.5u 0 0.52u 1)
.include antenna_stimulus.spice

* START ON THE IDENTIFIER
* The detector outputs start where the identifier held them at the end of the typical set run
* on commit f89da0d (0.83044 and 0.85759 V at 1.2 V), so that this run need not repeat the set.
* That difference lies above the rising trip, so the latch starts high. The lead-in must end
* with WAKE high, and the bench prints how far the difference moved over it.
.param outa_drop=0.3696 outb_drop=0.3424
.ic v(xdut.xactive.outa)={vdd - outa_drop} v(xdut.xactive.outb)={vdd - outb_drop}
.nodeset v(wake)={vdd} v(xdut.xactive.xcmp.decision)={vdd}

.control
tran 1n 4.7u 0 10p

meas tran vstore_low min v(vstore) from=0.5u to=4.7u
meas tran vstore_high max v(vstore) from=0.5u to=4.7u
if (length(vstore_low) > 0) & (length(vstore_high) > 0)
  echo "vstore_min_v = $&vstore_low"
  echo "vstore_max_v = $&vstore_high"
end

let vd = v(xdut.xactive.outb) - v(xdut.xactive.outa)
meas tran vd_start find vd at=0
meas tran vd_lead avg vd from=0.4u to=0.5u
meas tran vd_mirror avg vd from=4.2u to=4.7u
if (length(vd_start) > 0) & (length(vd_lead) > 0) & (length(vd_mirror) > 0)
  let lead_drift_mv = (vd_lead - vd_start) * 1e3
  let mirror_mv = vd_mirror * 1e3
  echo "lead_drift_mv = $&lead_drift_mv"
  echo "vd_mirror_mv = $&mirror_mv"
end

linearize v(wake) v(vstore)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(wake) v(vstore)
.endc
.end
