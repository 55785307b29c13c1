# OTA1's slew at ss_cold: the model's SNDR fell to 79.7 dB once its step followed the transistors

Symptom: with es_int1's slew rate solved so that es_model's large step equals int1_step.sp's
held step (doc/notes/model-step-attempts.md, attempt 3), the model bench read SNDR 79.73 dB and
SFDR 80.25 dB at ss_cold (`make model` on that corner's parameters, tree of ca3eb3b plus,
2026-12-25), against 89.14 and 95.13 dB with the rate at the record's slope.

Cause: at ss_cold OTA1 recovered the loop's largest charge (1.0 V on Cs1) within a few per cent
of its window. The rate that matches the transistors' large step, 33.3 V/us, sits on the cliff
of the model's distortion: at 37.3 V/us the model read 89 dB. The step map at ss_cold
(int1_steps) showed the transistors' largest steps 1.2 mV short of the model with the record's
slope, and 0.19 mV short on average with the solved rate, so the transistors were no better
than the solved model.

Fix: es_bias's sink for OTA1 (M5) from W 4 to 4.5 um: ib1 11.25 uA, OTA1's tail 202.5 uA and
every current of OTA1 (all mirrored from ib) 1.125 times. `signoff sim ... --corner ss_cold`
on that tree: the record's slope 42.7 V/us, solved 40.5; model SNDR 91.04 dB, SFDR 101.88 dB.
W 5 um (12.5 uA) gave 91.1 dB at ss_cold but took ota1_gain at ff_hot to 60.16 dB against 60
(at the ends of the swing); 4.5 um reads 65.29 dB there (`signoff sim ... ota1_ac --corner
ff_hot`), 68.8 dB before. OTA1's power rises by about 0.1 mW, over the architecture's 0.81 mW
budget for it; the specification's 4 mW leaves room.

The drawn es_ota1 is unchanged (its currents come from ib); its schematic's note on the unit
currents says they are for 10 uA. The planted fault bias_mirror_tenth now draws M5 at 0.45 um.
