WURX wake bench started with WAKE low, to show that the B lead-in sets the latch
.param pbranch=-30
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice
.include wake_stimulus.spice
.nodeset v(wake)=0 v(xdut.xactive.xcmp.decision)=0

.control
tran 1n 9.4u 0 20p
linearize v(wake) v(vstore)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(wake) v(vstore)
.endc
.end
