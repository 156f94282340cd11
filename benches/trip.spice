WURX trip bench, slow differential test current at the detector outputs
.include board.spice
.include ../spice/wurx_active.spice

* SUPPLY AND QUIET RF PORTS
vdd vdd 0 {vdd}
rsrca pa 0 50
rsrcb pb 0 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch

xdut rfa rfb vdd wake 0 wurx_active
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

* TEST CURRENT
* Pulled from OUTA and pushed into OUTB, so vd = v(outb) - v(outa) rises with it. The ramps move
* vd by about 0.1 mV/us at typical, so a 2 us decision delay moves a trip by 0.2 mV at most.
.param itop=250n
.param ibottom=-150n
itest xdut.outa xdut.outb pwl(0 0 20u 0 1020u {itop} 2020u {ibottom})

.control
op
let gmid_det = @n.xdut.xenv.xm2.nsg13_lv_nmos[gm] / @n.xdut.xenv.xm2.nsg13_lv_nmos[ids]
let gmid_det_load = @n.xdut.xenv.xm4.nsg13_lv_pmos[gm] / @n.xdut.xenv.xm4.nsg13_lv_pmos[ids]
echo "gmid_det = $&gmid_det"
echo "gmid_det_load = $&gmid_det_load"
tran 0.1u 2020u 0 0.2u
let vd = v(xdut.outb) - v(xdut.outa)
linearize vd v(wake) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata trip.txt vd v(wake) v(vdd)
.endc
.end
