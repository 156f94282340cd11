WURX wake bench, its first 0.3 us, for timing a step of the whole macro
.param pbranch=-30
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice
.include wake_stimulus.spice

.control
tran 1n 0.3u 0 20p
.endc
.end
