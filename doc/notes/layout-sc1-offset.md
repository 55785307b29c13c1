# es_sc1 layout: an integrator offset that the schematic lacks

Cause: with es_ota1 and es_sc1 simulated from their extraction, the density record at tt and
-0.3 V showed x1 falling about 1.5 mV a cycle below the loop's difference equations (99, -204, -105,
-6, 92, 191, -112, -13, 86 mV against 100, -200, -100, 0, 100, 200, -100, 0, 100 mV), about 4.5 mV
referred to the input. Every density record of that run held one one fewer than the model, and x1
at cycle 10 missed the model's by up to 384 mV. The extraction showed why: in the switch row's
channel the top plate of the n half lay beside the input-gate line (input_on, 3.85 fF against
0.09 fF on the p half), which falls after p1 has opened, while the plate floats, and each top-plate
switch's drain strap ended beside the next switch's gate stub (top_p to p2 1.65 fF, top_n 0.26 fF).
The output x1p also lay beside the input inp (19 fF, x1n to inn 0.1 fF).

Fix: mag/es_int1.tcl now orders es_sc1's channel with the phases and gating nearest the devices,
running the whole row, and above them the plates, outputs and summing nodes as a mirror image about
the middle, each beside two DC nets; the four top-plate switches stand 5 um apart. The plates'
couplings to switching nets are now 0.1 to 0.7 fF, alike within 0.3 fF (top_p to p2 0.70 and to p1
0.38 fF, top_n 0.38 and 0.55 fF). es_sc1 grew from 254 to 279 um wide.

Result (`signoff sim signoff/electrum_sigma.toml density --corner tt`, es_ota1 and es_sc1 from
mag/extract.tcl): ones error 0, 0, 0 and x1 at cycle 10 off the model's by 4.0, 5.02 and 2.95 mV
at -0.3, 0 and +0.3 V. A 40-cycle record at 0 V, one drawn cell at a time with the other
schematic, splits what is left: drawn es_ota1 alone drifts x1 by -0.22 mV a cycle, drawn es_sc1
alone by -0.12 mV a cycle and makes each step about 1% too large. The 1% is the wiring between
the array's plates: 108 fF across Cs1 (5.6%) against 279 fF across Cf1 (4.8%). Reordering the
array's own channels (top plate beside its summing node, not beside its bottom plate) turned it
into -1% (89 and 331 fF) and was not kept. A mirrored order of es_ota1's upper channel left its
drift at -0.25 mV a cycle, so the cause is not in the channel's neighbours; it is not found yet.
x1_cycle10 stays in signoff/pending at 5.02 mV until the model carries the integrator's gain
and offset from a block simulation of the drawn cells.
