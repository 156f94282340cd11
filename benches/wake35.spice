WURX wake bench, -35 dBm on each branch in turn
.param pbranch=-35
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice
.include wake_stimulus.spice

.control
* The set window decides first. A run whose WAKE never passes half its rail there cannot end
* that window within 10% of its high rail, so the measure prints no figure whatever follows,
* and the run stops at 5.2 us. Any other run is made again over the whole 9.4 us.
tran 1n 5.2u 0 20p
meas tran wake_peak max v(wake) from=1u to=5.2u
meas tran rail_low min v(vstore) from=1u to=5.2u
if wake_peak > 0.5 * rail_low
  tran 1n 9.4u 0 20p
end
linearize v(wake) v(vstore)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(wake) v(vstore)
.endc
.end
