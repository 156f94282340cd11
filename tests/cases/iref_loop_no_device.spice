* iref stand-in without the device XM4
.subckt iref VDD VSS IDET ISUB
rload2 vgp VSS 1k
rdet VDD IDET 10meg
rsub ISUB VSS 10meg
.ends iref
