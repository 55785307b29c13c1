# DR7 deck: reset shorter than a cycle

Once rst held the summer reset only outside p1, the DR7 deck's 20 ns reset (inside the first p1)
no longer reset the summer at all. At ff_hot its top nodes came out of the operating point at
0.34 V, the StrongARM never decided, and every measure of the deck found nothing. The modulator
needs rst_n low for 30 cycles anyway; the deck now holds it low for three cycles and takes every
figure from cycle 4. tt, ss_cold and ff_hot then give the same decision times as before.
