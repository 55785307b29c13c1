# es_sc1 layout: an integrator offset that the schematic lacks

Cause: with es_ota1 and es_sc1 simulated from their extraction, the density record at tt and
-0.3 V shows x1 falling about 1.5 mV a cycle below the loop's difference equations (99, -204, -105,
-6, 92, 191, -112, -13, 86 mV against 100, -200, -100, 0, 100, 200, -100, 0, 100 mV), which is an
offset of about 4.5 mV referred to the input. Every density record of that run holds one one fewer
than the model, and x1 at cycle 10 misses the model's by up to 384 mV, where one decision near
y = 0 goes the other way. The same benches with the schematic es_ota1 and es_sc1 read 0.3 to
1.1 mV. The drawn halves of es_sc1 do not carry equal parasitics from the phase and gating lines
onto their top plates and summing nodes, so their charge injection no longer cancels.

Fix (open): draw the p and n halves of es_sc1's switch row and channel as mirror images, with the
phase lines crossing both summing nodes alike, and check the offset with density at tt before the
sign-off run; the model then takes the integrator's own offset from a block simulation.
