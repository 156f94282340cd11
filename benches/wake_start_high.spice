WURX wake bench started with WAKE high, to show that the B lead-in sets the latch
.param pbranch=-30
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice
.include wake_stimulus.spice
.nodeset v(wake)={vdd} v(xdut.xactive.xcmp.decision)={vdd}

.control
tran 1n 9.4u 0 20p
linearize v(wake) v(vstore)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(wake) v(vstore)
.endc
.end
