* SOURCE LEVELS
* Open-circuit amplitude of a 50 ohm source of P dBm is 2 sqrt(2 * 50 * P).
.param freq=2.45g
.param vbranch={2*sqrt(100*1e-3*pwr(10, pbranch/10))}
.param vharvest={2*sqrt(100*1e-3*pwr(10, pharvest/10))}

* IDENTIFIER
* B carries the identifier in the 1 us lead-in, A from 1 us, B again from 5.2 us. Edges of 20 ns.
* Each scored window is 4.2 us, so a settling time up to 4.2 us is measured and a longer one
* leaves its window in the wrong state.
venva enva 0 pwl(0 0 1u 0 1.02u 1 5.2u 1 5.22u 0)
venvb envb 0 pwl(0 1 1u 1 1.02u 0 5.2u 0 5.22u 1)
bsrca srca 0 v={vbranch}*v(enva)*sin(2*pi*freq*time)
bsrcb srcb 0 v={vbranch}*v(envb)*sin(2*pi*freq*time)
vsrch srch 0 sin(0 {vharvest} {freq})

* BOARD
rsrca srca pa 50
rsrcb srcb pb 50
rsrch srch ph 50
xbanka pa qa 0 bank
xbankb pb qb 0 bank
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch
xmatchh ph rfh 0 match_rfh
xstore vstore 0 cstore
.ic v(vstore)={vdd}

* SOLVER
* The charge tolerance is raised so that nodes with no RF on them stop cutting the step. The
* detector output difference moves by 5% against the default.
.option chgtol=1e-12 trtol=15

* MACRO
xdut rfh rfa rfb vstore wake 0 wurx

* WAKE LOAD
* The SoC's input buffer runs from its own supply, so that its current is not the macro's.
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

.save v(wake) v(vstore) v(xdut.xactive.outa) v(xdut.xactive.outb)
