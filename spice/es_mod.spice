* -----------------------------------------------------------------------------
* es_mod.spice   second-order CIFF delta-sigma modulator
* -----------------------------------------------------------------------------

.include es_int1w.spice
.include es_int2.spice

.subckt es_mod inp inn vcm vrefp vrefn clk rst_n tmode bs vdd vss

* bias and phases
xbias vdd vss ib1 ib2 vcmi es_bias
xclk  clk rst_n p1 p1b p1d p1db p2 p2b p2d p2db clkc rst vdd vss es_clkgen

* loop filter
xint1 inp inn vcm vcmi vrefp vrefn tmode rst ib1 p1 p1b p1d p1db p2 p2b p2d p2db dp dn x1p x1n vdd vss es_int1w
xint2 x1p x1n vcm vcmi rst ib2 p1 p1b p1d p1db p2 p2b p2d p2db x2p x2n vdd vss es_int2

* feed-forward summer and quantizer
xsum  inp inn x1p x1n x2p x2n vcm tmode p1d p1db rs rsb sp sn vdd vss es_sum
xcmp  sp sn clkc p2 rst dp dn rs rsb d db bs vdd vss es_cmp

* wire estimates, phase lines across the core
cwp1  p1   vss 40f
cwp1b p1b  vss 40f
cwp1d p1d  vss 60f
cwp1db p1db vss 60f
cwp2  p2   vss 40f
cwp2b p2b  vss 40f
cwp2d p2d  vss 40f
cwp2db p2db vss 40f
cwdp  dp   vss 15f
cwdn  dn   vss 15f
cwx1p x1p  vss 20f
cwx1n x1n  vss 20f
cwx2p x2p  vss 20f
cwx2n x2n  vss 20f
.ends es_mod
