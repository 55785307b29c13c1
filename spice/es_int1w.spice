* -----------------------------------------------------------------------------
* es_int1w.spice   es_int1 with the wiring between its two cells
* -----------------------------------------------------------------------------
* The simulated first integrator.  Its leaves are simulated from their own
* extractions, which end at their ports; the jogs that join them are added
* here, outside every netlist that LVS reads.  Summing nodes are inner nets of
* xi, reached by their flattened names.

.include es_int1.spice

.subckt es_int1w inp inn vcm vcmi vrefp vrefn tmode rst ib p1 p1b p1d p1db p2 p2b p2d p2db dp dn x1p x1n vdd vss
xi    inp inn vcm vcmi vrefp vrefn tmode rst ib p1 p1b p1d p1db p2 p2b p2d p2db dp dn x1p x1n vdd vss es_int1

* wiring between the leaves: es_int1's extraction less its leaves' (4.8 to
* 7.0 fF on these nets), rounded up
cwsp  xi.sump vss 10f
cwsn  xi.sumn vss 10f
cwxp  x1p     vss 10f
cwxn  x1n     vss 10f
.ends es_int1w
