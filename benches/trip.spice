WURX trip bench, slow differential test current at the detector outputs
.include ../spice/wurx_active.spice

* SUPPLY AND QUIET RF PORTS
* The RF ports are tied to VSS. At the ramp's rate the 50 ohm ports are a short, and their
* 50 ps time constant stopped mismatch samples with 'timestep too small' as the latch switched.
vdd vdd 0 {vdd}
xdut 0 0 vdd wake 0 wurx_active
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

* TEST CURRENT
* Pulled from OUTA and pushed into OUTB, so vd = v(outb) - v(outa) rises with it. The latch's
* decision delay moves a trip by about 0.5 mV at 0.1 mV/us, so the ramps move vd by 3 to
* 5 uV/us (0.015 nA/us), which keeps that error near 0.2 mV.
itest xdut.outa xdut.outb pwl(0 0 20u 0 12.02m 180n 26.69m -40n)

* Gear lost about one mismatch sample in 50 to 'timestep too small' on the reference's gate line
* as the latch switched. The trapezoidal rule finished every sample.
.option method=trap
.control
tran 1u 26.69m 0 2u
let vd = v(xdut.outb) - v(xdut.outa)
linearize vd v(wake) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata trip.txt vd v(wake) v(vdd)
.endc
.end
