* SOURCE LEVELS
* Open-circuit amplitude of a 50 ohm source of P dBm is 2 sqrt(2 * 50 * P). The antenna power is
* shared equally by three tones.
.param freq=2.45g
.param vtone={2*sqrt(100*1e-3*pwr(10, pantenna/10)/3)}
.param vharvest={2*sqrt(100*1e-3*pwr(10, pharvest/10))}

* IDENTIFIER AND ITS MIRROR IMAGE
* Three carriers above the band centre and their mirror images below it, 65, 74 and 83 MHz apart.
* Each deck switches them with the envelopes envi and envm.
.param fcentre=2.44175g
.param offset1=32.5meg offset2=37meg offset3=41.5meg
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
* centre, so these decks integrate with the trapezoidal rule at 10 ps. That agrees with Gear at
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
