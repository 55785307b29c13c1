* -----------------------------------------------------------------------------
* es_int1.spice   first integrator: OTA1 with its switches and capacitors
* -----------------------------------------------------------------------------
* Devices only: this is the level that es_int1's layout is checked against.
* The p-side input charge reaches sumn (the OTA's inn) and Cf returns it from
* outp, so outp rises with the p-side input and the OTA sees negative feedback.

.subckt es_int1 inp inn vcm vcmi vrefp vrefn tmode rst ib p1 p1b p1d p1db p2 p2b p2d p2db dp dn x1p x1n vdd vss
xota  sump sumn x1p x1n vcm ib p1 p1b p2 p2b vdd vss es_ota1
xsc   inp inn vcm vcmi vrefp vrefn tmode rst p1 p1b p1d p1db p2 p2b p2d p2db dp dn sump sumn x1p x1n vdd vss es_sc1
.ends es_int1
