# Bias: PMOS mirror headroom

The first constant-gm core used pfet_01v8 mirrors (W/L 8/2). At tt their diode sat at
|Vgs| = 1.25 V with 7 uA, which leaves the K = 4 NMOS of the core close to triode at ss_cold
(1.71 V), where |Vgs| grows by a further 0.2 V. The mirrors are now pfet_01v8_lvt, with the diode
near vdd - 0.8 V at tt and vdd - 0.9 V at ss_cold. Note that plain ngspice and signoff's start-up
file (ngbehavior=hsa) give different reference currents for the same netlist (10.2 and 9.4 uA at
tt), so R1 is set from signoff's runs.
