* iref stand-in: flat loop gain of 0.5 below a 1.6 MHz pole
.subckt transconductor out in ref bulk gm=1m
gout ref out in ref {gm}
.ends transconductor

.subckt iref VDD VSS IDET ISUB
XM4 n1 vgp VSS VSS transconductor gm=1m
rload1 n1 VSS 1k
cload1 n1 VSS 100p
gback VSS vgp n1 VSS 0.5m
rload2 vgp VSS 