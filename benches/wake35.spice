WURX wake bench, -35 dBm on each branch in turn
.param pbranch=-35
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice
.include wake_stimulus.spice

.control
tran 1n 9.4u 0 20p
linearize v(wake) v(vstore)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(wake) v(vstore)
.endc
.end
