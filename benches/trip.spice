WURX trip bench, slow differential test current at the detector outputs
.include ../spice/wurx_active.spice

* SUPPLY AND QUIET RF PORTS
* The ports end in 50 ohm and 1 pF of pad and trace without the board tanks, which stall the
* long steps of this slow run. With 50 ohm alone the node's 1 ps time constant stopped two of
* 50 mismatch samples with 'timestep too small' as the latch switched.
vdd vdd 0 {vdd}
rterma rfa 0 50
rtermb rfb 0 50
cpada rfa 0 1p
cpadb rfb 0 1p

xdut rfa rfb vdd wake 0 wurx_active
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

* TEST CURRENT
* Pulled from OUTA and pushed into OUTB, so vd = v(outb) - v(outa) rises with it. The latch's
* decision delay moves a trip by about 0.5 mV at 0.1 mV/us, so the ramps move vd by 3 to
* 5 uV/us (0.015 nA/us), which keeps that error near 0.2 mV.
itest xdut.outa xdut.outb pwl(0 0 20u 0 12.02m 180n 26.69m -40n)

.control
op
let gmid_det = @n.xdut.xenv.xm2.nsg13_lv_nmos[gm] / @n.xdut.xenv.xm2.nsg13_lv_nmos[ids]
let gmid_det_load = @n.xdut.xenv.xm4.nsg13_lv_pmos[gm] / @n.xdut.xenv.xm4.nsg13_lv_pmos[ids]
echo "gmid_det = $&gmid_det"
echo "gmid_det_load = $&gmid_det_load"
let gmid_pair = @n.xdut.xsub.xmpa.nsg13_lv_pmos[gm] / @n.xdut.xsub.xmpa.nsg13_lv_pmos[ids]
let gmid_sub_load = @n.xdut.xsub.xmla.nsg13_lv_nmos[gm] / @n.xdut.xsub.xmla.nsg13_lv_nmos[ids]
let gmid_cmp_input = @n.xdut.xcmp.xmia.nsg13_lv_nmos[gm] / @n.xdut.xcmp.xmia.nsg13_lv_nmos[ids]
let gmid_cmp_ratio = @n.xdut.xcmp.xmda.nsg13_lv_pmos[gm] / @n.xdut.xcmp.xmda.nsg13_lv_pmos[ids]
echo "gmid_pair = $&gmid_pair"
echo "gmid_sub_load = $&gmid_sub_load"
echo "gmid_cmp_input = $&gmid_cmp_input"
echo "gmid_cmp_ratio = $&gmid_cmp_ratio"
tran 1u 26.69m 0 5u
let vd = v(xdut.outb) - v(xdut.outa)
linearize vd v(wake) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata trip.txt vd v(wake) v(vdd)
.endc
.end
