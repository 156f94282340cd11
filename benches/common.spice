WURX common bench, one antenna tone through the divider into both branches
.param pantenna=-27
.param freq=2.45g
.param vantenna={2*sqrt(100*1e-3*pwr(10, pantenna/10))}
.include board.spice
.include ../spice/wurx_active.spice

* ANTENNA
* Silent for 1 us, then a tone that gives each branch port about -30 dBm behind the divider.
venv env 0 pwl(0 0 1u 0 1.02u 1)
bsrc src 0 v={vantenna}*v(env)*sin(2*pi*freq*time)
rsrc src ant 50
xsplit ant pa pb 0 divider
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch

* SOLVER
* The charge tolerance is raised so that nodes with no RF on them stop cutting the step.
.option chgtol=1e-12 trtol=15

vdd vdd 0 {vdd}
xdut rfa rfb vdd wake 0 wurx_active
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

.save v(wake) v(vdd) v(xdut.outa) v(xdut.outb)
.control
tran 1n 5.2u 0 20p
linearize v(wake) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata common.txt v(wake) v(vdd)
.endc
.end
