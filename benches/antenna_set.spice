WURX antenna bench, the identifier through the divider and the offset banks after its mirror image
* The banks split the identifier by only about 4 dB, so the antenna runs 18 dB above a branch row.
.param pantenna=-12
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice

* ENVELOPES
* The mirror image is on in the 1 us lead-in, the identifier from 1 us. Edges of 20 ns.
venvi envi 0 pwl(0 0 1u 0 1.02u 1)
venvm envm 0 pwl(0 1 1u 1 1.02u 0)
.include antenna_stimulus.spice

.control
tran 1n 5.2u 0 10p

meas tran vstore_low min v(vstore) from=1u to=5.2u
meas tran vstore_high max v(vstore) from=1u to=5.2u
if (length(vstore_low) > 0) & (length(vstore_high) > 0)
  echo "vstore_min_v = $&vstore_low"
  echo "vstore_max_v = $&vstore_high"
end

* BRANCH SPLIT
* RF at each branch input while the identifier is on, and the detector output difference at the
* end of its window, against the comparator's trips.
meas tran rfa_rms rms v(rfa) from=2u to=5.2u
meas tran rfb_rms rms v(rfb) from=2u to=5.2u
if (length(rfa_rms) > 0) & (length(rfb_rms) > 0)
  let rf_imbalance = 20 * log10(rfa_rms / rfb_rms)
  echo "rf_imbalance_db = $&rf_imbalance"
end
let vd = v(xdut.xactive.outb) - v(xdut.xactive.outa)
meas tran vd_identifier avg vd from=4.7u to=5.2u
if length(vd_identifier) > 0
  let identifier_mv = vd_identifier * 1e3
  echo "vd_identifier_mv = $&identifier_mv"
end
meas tran outa_end avg v(xdut.xactive.outa) from=5.1u to=5.2u
meas tran outb_end avg v(xdut.xactive.outb) from=5.1u to=5.2u
if (length(outa_end) > 0) & (length(outb_end) > 0)
  echo "outa_end_v = $&outa_end"
  echo "outb_end_v = $&outb_end"
end

linearize v(wake) v(vstore)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(wake) v(vstore)
.endc
.end
