* iref stand-in: loop gain rising to 0.6 above 160 MHz
.subckt transconductor out in ref bulk gm=1m
gout ref out in ref {gm}
.ends transconductor

.subckt iref VDD VSS IDET ISUB
XM4 n1 vgp VSS VSS
+ transconductor gm=1m
rload1 n1 VSS 1k
lload1 n1 VSS 1u
gback VSS vgp n1 VSS 0.6m
rload2 vgp VSS 1k
rdet VDD IDET 10meg
rsub ISUB VSS 10meg
.ends iref
