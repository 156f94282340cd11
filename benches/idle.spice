WURX idle bench, whole macro at its supply with no RF
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice

* SUPPLY THROUGH THE AMMETER
vstore vstore 0 {vdd}

* QUIET RF PORTS
rsrca pa 0 50
rsrcb pb 0 50
rsrch ph 0 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch
xmatchh ph rfh 0 match_rfh

xdut rfh rfa rfb vstore wake 0 wurx
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

* A transient, because a failed operating point would pass silently into it
.control
tran 0.1u 40u
meas tran current avg i(vstore) from=20u to=40u
if current < 0
  let current_ua = -current * 1e6
  echo "current_ua = $&current_ua"
end
.endc
.end
