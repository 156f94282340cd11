WURX detector offset bench, the pair's output difference with no RF
.include board.spice
.include ../spice/wurx_active.spice

* QUIET BRANCHES
rsrca pa 0 50
rsrcb pb 0 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch

vdd vdd 0 {vdd}
xdut rfa rfb vdd wake 0 wurx_active
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

* A transient, because a failed operating point would pass silently into it
.control
tran 0.1u 20u
let vd = v(xdut.outb) - v(xdut.outa)
meas tran difference avg vd from=15u to=20u
let det_offset_mv = difference * 1e3
echo "det_offset_mv = $&det_offset_mv"
.endc
.end
