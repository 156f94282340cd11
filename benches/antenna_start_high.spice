WURX antenna bench, the mirror image from the clear run's start on the identifier
* The clear run starts with the detector outputs and the latch set by initial conditions. This
* run takes the same start with the mirror image on from the first instant, and WAKE must fall
* within the window, so that the start does not hold WAKE high against the signal.
.param pantenna=-12
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice

* ENVELOPES
venvi envi 0 dc 0
venvm envm 0 dc 1
.include antenna_stimulus.spice

* START ON THE IDENTIFIER
.param outa_drop=0.3696 outb_drop=0.3424
.ic v(xdut.xactive.outa)={vdd - outa_drop} v(xdut.xactive.outb)={vdd - outb_drop}
.nodeset v(wake)={vdd} v(xdut.xactive.xcmp.decision)={vdd}

.control
tran 1n 3.5u 0 10p
let vd = v(xdut.xactive.outb) - v(xdut.xactive.outa)
meas tran vd_start find vd at=0
if length(vd_start) > 0
  let start_mv = vd_start * 1e3
  echo "vd_start_mv = $&start_mv"
end
linearize v(wake) v(vstore)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(wake) v(vstore)
.endc
.end
