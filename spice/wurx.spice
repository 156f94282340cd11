* WURX macro: harvester, storage-node shunt and active part

.subckt wurx RFH RFA RFB VSTORE WAKE VSS
xrect RFH VSTORE VSS dickson4
xshunt VSTORE VSTORE VSS vlimit
xactive RFA RFB VSTORE WAKE VSS wurx_active

* WIRE LOADS
xwrfh RFH VSS cparasitic c=20f
xwrfa RFA VSS cparasitic c=20f
xwrfb RFB VSS cparasitic c=20f
xwstore VSTORE VSS cparasitic c=50f
.ends wurx
