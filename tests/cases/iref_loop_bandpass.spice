* iref stand-in: loop gain of 0.8 at a 1.6 MHz resonance, zero at DC
.subckt transconductor out in ref bulk gm=1m
gout ref out in ref {gm}
.ends transconductor

.subckt iref VDD VSS IDET ISUB
XM4 n1 vgp VSS VSS transconductor gm=1m
rload1 n1 VSS 1k
gback VSS vgp n1 VSS 8m
rtank vgp VSS 100
ltank vgp VSS 10u
ctank vgp VSS 1n
rdet VDD IDET 10meg
rsub ISUB VSS 10meg
.ends iref
