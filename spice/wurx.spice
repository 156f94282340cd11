.subckt wurx RFH RFA RFB VSTORE WAKE VSS
xrect RFH VSTORE VSS dickson4
xshunt VSTORE VSTORE VSS vlimit
xactive RFA RFB VSTORE WAKE VSS wurx_active

* WIRE LOADS
* Estimated at 0.1 fF per um of Metal2 over field, 200 to 500 um to the pads and the storage pin.
xwrfh RFH VSS cparasitic c=20f
xwrfa RFA VSS cparasitic c=20f
xwrfb RFB VSS cparasitic c=20f
xwstore VSTORE VSS cparasitic c=50f
.ends wurx
