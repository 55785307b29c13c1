* -----------------------------------------------------------------------------
* es_int1.spice   first integrator: OTA1 with its switches and capacitors
* -----------------------------------------------------------------------------
* The p-side input charge reaches sumn (the OTA's inn) and Cf returns it from
* outp, so outp rises with the p-side input and the OTA sees negative feedback.

.subckt es_int1 inp inn vcm vcmi vrefp vrefn tmode rst ib p1 p1b p1d p1db p2 p2b p2d p2db dp dn x1p x1n vdd vss
xota  sump sumn x1p x1n vcm ib p1 p1b p2 p2b vdd vss es_ota1
xsc   inp inn vcm vcmi vrefp vrefn tmode rst p1 p1b p1d p1db p2 p2b p2d p2db dp dn sump sumn x1p x1n vdd vss es_sc1

* wire estimates, OTA to capacitor array
cwsp  sump vss 20f
cwsn  sumn vss 20f
cwxp  x1p  vss 30f
cwxn  x1n  vss 30f
.ends es_int1
