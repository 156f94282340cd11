* iref stand-in: loop gain of 0.5 with no current at IDET
.subckt transconductor out in ref bulk gm=1m
gout ref out in ref {gm}
.ends transconductor

.subckt iref VDD VSS IDET ISUB
XM4 n1 vgp VSS VSS transconductor gm=1m
rload1 n1 VSS 1k
gback VSS vgp n1 VSS 0.5m
rload2 vgp VSS 1k
rsub ISUB VSS 10meg
.ends iref
