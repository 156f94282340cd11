WURX detector bench, output difference against the power on branch A
.param pbranch=-30
.param vbranch={2*sqrt(0.1*10**(pbranch/10))}
.include board.spice
.include ../spice/wurx_active.spice

* BRANCH A FROM 0.1 US, B SILENT
venva enva 0 pwl(0 0 0.1u 0 0.12u 1)
bsrca srca 0 v={vbranch}*v(enva)*sin(2*pi*2.45g*time)
rsrca srca pa 50
rsrcb pb 0 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch

* RF PIN WIRING
* The macro's wire load on RFA and RFB, as wurx has it, which the branch match sees
xwrfa rfa 0 cparasitic c=20f
xwrfb rfb 0 cparasitic c=20f

* SOLVER
* The charge tolerance is raised so that nodes with no RF on them stop cutting the step.
* Behind the pin wiring the branch match peaks near the carrier at fast, and Gear at 20 ps damps
* it: the gate swing at -60 dBm reads 12% under the small-signal run there. The trapezoidal rule
* at 10 ps, as in the antenna decks, agrees with that run within 0.7% at every corner and with
* Gear at 5 ps within 0.8% on the output difference, at about 1.4 times the time of Gear at 20 ps.
.option chgtol=1e-12 trtol=15 method=trap

vdd vdd 0 {vdd}
xdut rfa rfb vdd wake 0 wurx_active
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

.save v(xdut.outa) v(xdut.outb)
.control
tran 1n 3u 0 10p
let vd = v(xdut.outb) - v(xdut.outa)
meas tran vd_rest avg vd from=0 to=0.1u
meas tran vd_early avg vd from=2u to=2.5u
meas tran vd_late avg vd from=2.5u to=3u
if abs(vd_late - vd_early) < 0.01 * abs(vd_late - vd_rest)
  let det_diff_mv = (vd_late - vd_rest) * 1e3
  echo "det_diff_mv = $&det_diff_mv"
end
.endc
.end
