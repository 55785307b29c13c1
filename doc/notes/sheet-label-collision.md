# Schematic scripts: two nets on one point

Adding the reset gating to es_cmp made xschem fail with error 10: the new NOR's NMOS source label
sat on the same point as a NAND's PMOS source label below it, and xschem joins every label that
touches one point, so vdd and a logic node were one net. The sheet library now refuses a label
whose point already carries another net, and names both. All eight cells pass that check.
