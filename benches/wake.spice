WURX wake bench, -30 dBm on each branch in turn
.param pbranch=-30
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice
.include wake_stimulus.spice

.control
tran 1n 9.4u 0 20p

* SUPPLY OVER THE SCORED WINDOWS
meas tran vstore_low min v(vstore) from=1u to=9.4u
meas tran vstore_high max v(vstore) from=1u to=9.4u
if (length(vstore_low) > 0) & (length(vstore_high) > 0)
  echo "vstore_min_v = $&vstore_low"
  echo "vstore_max_v = $&vstore_high"
end

linearize v(wake) v(vstore) v(xdut.xactive.outa) v(xdut.xactive.outb)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(wake) v(vstore)
wrdata outputs.txt v(xdut.xactive.outa) v(xdut.xactive.outb)
.endc
.end
