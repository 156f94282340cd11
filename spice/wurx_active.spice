.subckt wurx_active RFA RFB VDD WAKE VSS
xiref VDD VSS idet isub iref
xenv RFA RFB outa outb idet VDD VSS envdet_pair
xsub outa outb suba subb isub VDD VSS subtractor
xcmp suba subb WAKE VDD VSS schmitt

* WIRE LOADS
* Estimated at 0.1 fF per um of Metal2 over field, for routes of 80 to 200 um between blocks.
xwidet idet VSS cparasitic c=15f
xwisub isub VSS cparasitic c=15f
xwouta outa VSS cparasitic c=10f
xwoutb outb VSS cparasitic c=10f
xwsuba suba VSS cparasitic c=8f
xwsubb subb VSS cparasitic c=8f
xwwake WAKE VSS cparasitic c=20f
.ends wurx_active
