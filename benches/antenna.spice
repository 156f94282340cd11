WURX antenna bench, the identifier through the divider and the offset banks
* The banks split the identifier by only about 4 dB, so the antenna runs 18 dB above a branch row.
.param pantenna=-12
.param pharvest=-10
.include board.spice
.include ../spice/wurx.spice
.include ../spice/wurx_active.spice

* SOURCE LEVELS
* Open-circuit amplitude of a 50 ohm source of P dBm is 2 sqrt(2 * 50 * P). The antenna power is
* shared equally by three tones.
.param freq=2.45g
.param vtone={2*sqrt(100*1e-3*pwr(10, pantenna/10)/3)}
.param vharvest={2*sqrt(100*1e-3*pwr(10, pharvest/10))}

* IDENTIFIER
* Three carriers above the band centre and their mirror images below it, 65, 74 and 83 MHz apart.
* The mirror image is on in the 1 us lead-in, the identifier from 1 us, the mirror image again
* from 5.2 us. Edges of 20 ns.
.param fcentre=2.44175g
.param offset1=32.5meg offset2=37meg offset3=41.5meg
venvi envi 0 pwl(0 0 1u 0 1.02u 1 5.2u 1 5.22u 0)
venvm envm 0 pwl(0 1 1u 1 1.02u 0 5.2u 0 5.22u 1)
bsrc src 0 v={vtone}*(v(envi)*(sin(2*pi*(fcentre+offset1)*time) + sin(2*pi*(fcentre+offset2)*time)
+ + sin(2*pi*(fcentre+offset3)*time)) + v(envm)*(sin(2*pi*(fcentre-offset1)*time)
+ + sin(2*pi*(fcentre-offset2)*time) + sin(2*pi*(fcentre-offset3)*time)))
vsrch srch 0 sin(0 {vharvest} {freq})

* BOARD
rsrc src ant 50
rsrch srch ph 50
xsplit ant pa pb 0 divider
xbanka pa qa 0 bank_a
xbankb pb qb 0 bank_b
xmatcha qa rfa 0 match_branch
xmatchb qb rfb 0 match_branch
xmatchh ph rfh 0 match_rfh
xstore vstore 0 cstore
.ic v(vstore)={vdd}

* SOLVER
* The charge tolerance is raised so that nodes with no RF on them stop cutting the step.
* Gear at 20 ps moves a Q-20 tank about 65 MHz down, further than the banks lie from the band
* centre, so this deck integrates with the trapezoidal rule at 10 ps. That agrees with Gear at
* 5 ps within 0.5% on the branch RF and costs about 1.3 times the wake bench per microsecond.
.option chgtol=1e-12 trtol=15 method=trap

* MACRO
xdut rfh rfa rfb vstore wake 0 wurx

* WAKE LOAD
* The SoC's input buffer runs from its own supply, so that its current is not the macro's.
vsoc soc 0 {vdd}
xsoc socin wake soc 0 sg13g2_buf_1
cwake wake 0 50f

.save v(wake) v(vstore) v(rfa) v(rfb) v(xdut.xactive.outa) v(xdut.xactive.outb)
.control
tran 1n 9.4u 0 10p

* SUPPLY OVER THE SCORED WINDOWS
meas tran vstore_low min v(vstore) from=1u to=9.4u
meas tran vstore_high max v(vstore) from=1u to=9.4u
if (length(vstore_low) > 0) & (length(vstore_high) > 0)
  echo "vstore_min_v = $&vstore_low"
  echo "vstore_max_v = $&vstore_high"
end

* BRANCH SPLIT
* RF at each branch input while the identifier is on, and the detector output difference at the
* end of each window, against the comparator's trips.
meas tran rfa_rms rms v(rfa) from=2u to=5.2u
meas tran rfb_rms rms v(rfb) from=2u to=5.2u
if (length(rfa_rms) > 0) & (length(rfb_rms) > 0)
  let rf_imbalance = 20 * log10(rfa_rms / rfb_rms)
  echo "rf_imbalance_db = $&rf_imbalance"
end
let vd = v(xdut.xactive.outb) - v(xdut.xactive.outa)
meas tran vd_identifier avg vd from=4.7u to=5.2u
meas tran vd_mirror avg vd from=8.9u to=9.4u
if (length(vd_identifier) > 0) & (length(vd_mirror) > 0)
  let identifier_mv = vd_identifier * 1e3
  let mirror_mv = vd_mirror * 1e3
  echo "vd_identifier_mv = $&identifier_mv"
  echo "vd_mirror_mv = $&mirror_mv"
end

linearize v(wake) v(vstore)
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(wake) v(vstore)
.endc
.end
