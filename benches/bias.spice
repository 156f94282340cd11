WURX bias bench, operating point of the decision path
.include ../spice/wurx_active.spice

* SUPPLY, RF PORTS TIED TO VSS
* Device probes need the schematic, because extraction renumbers the devices.
vdd vdd 0 {vdd}
xdut 0 0 vdd wake 0 wurx_active
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

.control
op
* DETECTOR CURRENT AND GM/ID OF EACH PAIR
let gmid_det = @n.xdut.xenv.xm2.nsg13_lv_nmos[gm] / @n.xdut.xenv.xm2.nsg13_lv_nmos[ids]
let gmid_det_load = @n.xdut.xenv.xm4.nsg13_lv_pmos[gm] / @n.xdut.xenv.xm4.nsg13_lv_pmos[ids]
let det_na = @n.xdut.xenv.xm2.nsg13_lv_nmos[ids] * 1e9
echo "det_na = $&det_na"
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
.endc
.end
