* -----------------------------------------------------------------------------
* es_int2.spice   second integrator: OTA2 with its switches and capacitors
* -----------------------------------------------------------------------------
* The p-side input charge reaches sumn (the OTA's inn) and Cf returns it from
* outp, so outp rises with the p-side input and the OTA sees negative feedback.

.subckt es_int2 x1p x1n vcm vcmi rst ib p1 p1b p1d p1db p2 p2b p2d p2db x2p x2n vdd vss
xota  sump sumn x2p x2n vcm ib p1 p1b p2 p2b vdd vss es_ota2
xsc   x1p x1n vcm vcmi rst p1 p1b p1d p1db p2 p2b p2d p2db sump sumn x2p x2n vdd vss es_sc2

* wire estimates
cwsp  sump vss 10f
cwsn  sumn vss 10f
cwxp  x2p  vss 20f
cwxn  x2n  vss 20f
.ends es_int2
