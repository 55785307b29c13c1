electrum-sigma: design review
=============================

1. Review of the plan
---------------------

The plan was reviewed once, by reading, against the specification and its locked limits, in three
parts: ordinary operation at the typical corner, limits and mode changes, and budgets. A second
reading of the plan added DR8 and DR9, and the first integration of the whole modulator found
DR10. The first circuit was then reviewed against its netlists, benches and records (DR11 to
DR16), the revised plan once more (DR17 to DR20), and the plan for an exact and faster
sign-off (DR21 to DR31); DR32 came from a transistor record at ss_cold. No limit was eased.

The following table gives each finding with its failing case, severity, fix, the run or test that
covers it, and its result. Unless a row says otherwise, every result comes from the sign-off run
of a clean clone (`bash .ci/run`, which runs `make test`, on 2026-12-25, commit 787f16d), with
es_ota1 and es_sc1 simulated from their extracted layout (capacitance only, mag/extract.tcl,
parallel fingers merged) and every other leaf from its xschem netlist with junction areas and
wire estimates.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 18 26

   * - DR
     - failing case
     - severity
     - fix
     - run or test
     - result
   * - DR1
     - pfet_01v8 input pair at ss_cold leaves the OTA1 tail 0 to 0.3 V
     - serious
     - pfet_01v8_lvt pair, n-well on its source; vcmi from a replica in es_bias
     - ota1_ac prints tail_vsd beside gain_db
     - tail_vsd 0.69, 0.48, 0.92 V (tt, ss_cold, ff_hot) beside gain_db 73.7, 74.5, 65.3 dB
   * - DR2
     - standard-Vt transmission gates have a dead band at 0.9 V at ss_cold
     - serious
     - nfet_01v8_lvt and pfet_01v8_lvt gates, 30 and 40 um in es_sc1
     - project row tg_ron (ron_tg) at every corner; `make ron` sweep in doc/ron_tg.md
     - es_sc1 gates 190, 393, 138 ohm at most (tt, ss_cold, ff_hot; limit 500)
   * - DR3
     - OTA1 current and slew do not close at 300 uA; the DAC may take the old bit
     - serious
     - OTA1 at 450 uA; DAC gated by p2d AND the comparator's own held decision
     - the model bench's OTA1 slew and settling (block simulation of es_int1 at each corner)
     - OTA1 (ib1 11.25 uA since DR27's map, 450 uA planned at 10 uA) recovers from the kick at
       p2's rise at 66.7, 42.7 and 95.5 V/us (tt, ss_cold, ff_hot; es_model solves 40.5 V/us at
       ss_cold for the held large step), with a step tail time constant of 2.85, 2.93 and 2.50
       ns; its largest step (334 mV) is within 108 uV, 564 uV and 5 uV of its end value 2 ns
       before p2 falls; model SNDR 89.9, 91.0 and 89.2 dB. With fault 1 the model reads 12.5,
       -25.1 and 23.8 dB (doc/notes/model-slew-kick.md, doc/notes/model-starved-ota-no-value.md,
       doc/notes/ota1-slew-ss-cold.md)
   * - DR4
     - OTA benches with static clocks have no operating point
     - serious
     - bench-only DC paths; operating point checked before any figure
     - ota1_ac, ota1_loop, ota1_noise, ota2_loop print outcm_mv and the supply current beside
       their figures
     - ota1_ac: outcm_mv -0.7, -4.5, +5.4 (tt, ss_cold, ff_hot); OTA1 supply 502, 337, 734 uA, each within 10% of 44.4 times its own reference (11.2, 7.8, 16.0 uA); every OTA row's figure printed only after these checks. The model bench's own block decks make the same checks but print their figures as found, with a failed check as a note beside the parameters, since the model takes a block as it is (doc/notes/model-starved-ota-no-value.md)
   * - DR5
     - the noise budget left out OTA1's sampled noise
     - serious
     - 490 fF units (Cs1 >= 1.7 pF at cap low); OTA1 noise from .noise
     - the model bench's noise terms, printed with the parameters it uses
     - per sample at the input, tt (ss_cold, ff_hot): kT/C of Cs1 92 (76, 107) uV, OTA1's
       sampled white noise 87 (75, 96) uV, an estimate from 10.4 nV/sqrt(Hz) through a 70 MHz
       closed-loop noise bandwidth; OTA1 flicker 4.4 (4.1, 4.5) uV in band from sections
       fitted to .noise. In band these give about 9.5 uV with quantization at tt, and the
       model's SNDR is 89.9, 91.0 and 89.2 dB, over the 86 dB goal at every corner
   * - DR6
     - a reset that shorts Cf1 turns the lvt pair off and loses charge
     - serious
     - reset ties the summing nodes to vcmi and shorts outp to outn, 30 cycles
     - density prints OTA1's tail Vsd over the first 10 cycles and x1 at cycle 10 beside the
       model's
     - no failing cycle and a ones error of 0 at every corner and input; OTA1's tail Vsd at
       least 0.65, 0.43 and 0.88 V in the first 10 cycles; x1 at cycle 10 within 3.87, 0.58 and
       1.10 mV of the model's (tt, ss_cold, ff_hot), with the model carrying the block
       simulations' reset residue and drift (doc/notes/model-reset-residue.md)
   * - DR7
     - a slow decision is erased by the summer reset and races the DAC
     - serious
     - DAC gated by p2d AND the held decision; summer reset rs = p2 AND (dp OR dn OR rst)
     - dr7_decision at y = +1 mV, +10 uV, -10 uV; rows decision_before_dac, no_early_reset,
       no_double_dac
     - 1 mV decided 4.06, 4.80, 3.60 ns before p2d rises (tt, ss_cold, ff_hot); no summer reset before valid and never dp and dn together, at every corner
   * - DR8
     - with es_sc2 dead at a corner, every row still passes (first-order loop)
     - serious
     - each density record is held cycle by cycle to the loop's difference equations
     - project row loop_equations (density.loop_errors), every corner
     - loop_equations 0 failing cycles at -0.3, 0 and +0.3 V at tt, ss_cold and ff_hot
   * - DR9
     - the counter has no defined start, so a programmed window may never be counted
     - serious
     - scan_en falling loads the window, clears the count and starts it; done captures the
       count for shifting
     - rtl (es_count's self-checking bench around es_model, with a window changed while
       counting) and the power run, where es_count's cells count as transistors
     - rtl 0 failures, reset test 0 unknown outputs; fault 4 fails rtl; in the power run
       es_count's kit cells, loaded by scan with an 8-cycle window, scanned 4, the ones of bs over the same edges;
       in the testmode run es_count's RTL (d_cosim beside the transistor es_mod) scanned
       126 to 129 over the default 256-cycle window for the 20 samples, each equal to
       the ones of its bs
   * - DR10
     - the StrongARM's reset, after the summer reset had ended, left its kick on the floating
       summer node: over 60 mV of y of hysteresis
     - serious
     - the StrongARM resets as p2d rises, inside rs, and es_cmp holds dp and dn until p2 has
       fallen, so the summer reset takes the kick
     - dr7_decision's ramp case with a floating summer; density's loop check
     - no repeated decisions in the density records (loop_equations 0 everywhere); the ramp case's figures are printed by dr7_decision at each corner
   * - DR11
     - OTA1's in-band input noise was 29 uV (tt), 20 uV of it from each L = 1 NMOS sink,
       which holds the SNDR row under 80 dB
     - serious
     - sinks 240/10, tops 462/4, replica sink one finger of the sinks, NMOS cascodes 100/1, a
       start-up path for the common-mode loop; seven recorded attempts in
       doc/notes/ota1-flicker-noise.md
     - deck ota1_noise (.noise without KLU, input-referred, 1 Hz to 24 kHz, five largest
       contributors printed), project row ota1_noise <= 6 uV, every corner
     - ota1_noise 4.67, 4.40, 4.78 uV (tt, ss_cold, ff_hot; row <= 6 uV), extracted es_ota1; met on the third complete sizing (rows 5 and 6 of the note)
   * - DR12
     - the comparator decided against y: es_sum's top node floated as p1d fell and its gates'
       channel charge reached the StrongARM
     - serious
     - strobe as clk falls, inside p1, while the bottom plates still hold u, x1 and x2; p1d
       falls after the decision; the summer's dummies removed
     - rows loop_equations and x1_cycle10 (within 5 mV of the model), both at every corner;
       dr7_decision.p1d_after_decision_ns
     - loop_equations 0 at every corner; x1_cycle10 at most 3.87 mV (tt), 0.58 mV (ss_cold)
       and 1.10 mV (ff_hot) with the extracted core (384, 18 and 16 mV at tt before es_sc1's
       channel was redrawn, doc/notes/layout-sc1-offset.md)
   * - DR13
     - OTA1 gain 62.9 dB at ff_hot and CMFB phase margin 61.9 deg at tt on the schematic leave
       no room for the layout
     - serious
     - longer sinks and tops (DR11) raise the gain; wider NMOS cascodes restore the
       differential margin; the larger sink gate area slows the common-mode loop
     - rows ota1_gain, ota1_pm_dm, ota1_pm_cm on the extracted es_ota1; es_int1's int1_ac,
       extracted
     - extracted es_ota1: ota1_gain 73.7, 74.5, 65.3 dB; ota1_pm_dm 72.2, 68.0, 73.4 deg; ota1_pm_cm 82.9, 81.0, 84.0 deg (tt, ss_cold, ff_hot); es_int1 int1_ac 65.3 dB worst (68.8 dB before ib1 went to 11.25 uA); the differential margin at ss_cold (68.0 deg) is over the row (60) and the aim (65)
   * - DR14
     - the 4096-cycle sine record took 28 minutes on one thread; CI 39 to 44 minutes
     - serious
     - es_cmp 45 transistors (93 before), es_clkgen 38 (70 before); decks save only what their
       posts read; the two configurations run side by side
     - the sine bench's run time and CI's wall time
     - es_cmp 45 and es_clkgen 38 transistors; every timing row met. With es_ota1 extracted finger by finger (278 devices) the record took 54 minutes on one thread, and the CI run of that tree failed its spec check after 109 minutes, most likely on the record's 70-minute limit (the log kept shows only the verdict); mag/extract.tcl merges parallel fingers (48 instances, same nets and sizes) and the record took 44 minutes in the sign-off run of that tree, with the hold-window time marks that keep the solver from flipping the comparator's latch (doc/notes/bench-hold-timestep.md). CI took 85 minutes on 8 cores in that run, with the power run's counter as transistors (39 minutes) and the faults check (24 minutes) added since: the 25-minute aim and the 30-minute CI aim are missed; the record's time since is in DR29
   * - DR15
     - the leaves were grids of labelled devices written by a Python library
     - serious for review and LVS
     - every leaf drawn in xschem with its topology wired; xschem/gen/ retired
     - `make netlists` builds every netlist from the .sch alone; each leaf's SVG export looked
       at before its commit
     - every leaf's netlist equals the generated one device by device, except where its circuit
       changed (es_ota1, es_sum, es_cmp, es_clkgen); the exports show wired topologies
   * - DR16
     - the review table was not where the specification asks
     - minor
     - doc/ holds the datasheet, this table, notes and plots
     - this file
     - done
   * - DR17
     - a patch to a drawn cell's schematic no longer reaches the simulation, so faults 1 and 2
       would go blind
     - serious
     - fault 2 is dp and dn exchanged at es_int1 in spice/es_mod.spice; fault 1 patches
       es_bias.sch, which stays schematic; fault 3 patches the layout script
     - faults check of both configurations
     - faults check of electrum_sigma: bias_mirror_tenth caught by the sndr row and
       bias_mirror_tenth_sfdr by the sfdr row, dp_dn_exchanged by the density row,
       count_window_off_by_one by logic_bench; es_int1: fault 3 caught by lvs
   * - DR18
     - es_int1's LVS would read ideal capacitors
     - serious
     - every netlist that LVS reads holds devices only; the wire estimates between es_ota1 and
       es_sc1 live in spice/es_int1w.spice, which only the decks read, and come from es_int1's
       extraction less its leaves'
     - es_int1's lvs, clean and under fault 3
     - es_int1 lvs match and drc clean; fault 3 fails lvs; signoff PASS on es_int1
   * - DR19
     - a closed-loop noise bench measures its own DC-path resistors (about 14 uV)
     - serious
     - ota1_noise drives OTA1's inputs from the bench, servoed at DC, and gives every bench
       resistor noisy=0
     - ota1_noise prints its contributors and how many are bench elements
     - top5_bench_elements = 0 at every corner; every bench resistor has noisy=0
   * - DR20
     - a strobe inside p1 with the old reset (no p2 term) would reset the summer while it
       samples
     - serious
     - rs = p2 AND (dp OR dn OR rst); p2 waits for p1d to fall
     - project row rs_outside_p1d (dr7_decision.rs_in_p1d), every corner
     - rs_outside_p1d 0 flags at tt, ss_cold and ff_hot
   * - DR21
     - the sine record started twenty minutes into CI, as about the 45th run, and set its time
       (85-100 of 120 minutes)
     - serious
     - the sine row in a lock and configuration of its own (electrum_sigma_sine), run beside
       the main configuration; the main lock lists its longest runs first (power, density,
       testmode); power shortened (DR25); the model bench's comparator one seeded draw
     - CI's wall time and each bench's CPU time, from one clean-clone run (README)
     - in this run 105 minutes on 8 cores (13:39 to 15:24): the sine bench 85 minutes on one
       worker beside the main configuration's benches (44 minutes) and faults (59 minutes, fault
       2's nine density runs two at a time); under 110 minutes and within build + sine record +
       15 minutes (about 102), over the aim of 75 minutes by the faults' tail; each bench's
       thread time in the README
   * - DR22
     - ngspice's default chgtol (1e-14 C) switches off the error control on femtofarad latch
       nodes: without the decks' time marks a DAC step was lost, and the marks held the
       decision for one element order only
     - serious
     - chgtol = 1e-16 in es_library.toml's spice options (both modulator configurations) and
       es_int1.toml's, and in the block decks that run outside signoff; every time mark and
       2 ns ceiling gone, a 10 ns ceiling (an eighth of the period) bounds quiet stretches only
     - project row loop_equations at every corner; `make reversed` (density at tt on a second
       extraction with the capacitors written in reverse order); power's count check at the
       same settings
     - loop_equations 0 at -0.3, 0 and +0.3 V at tt, ss_cold and ff_hot in this run; on the
       reversed extraction (`make reversed`, 2026-12-25, tree of 89e1066, whose decks equal
       this run's) 0, 0, 0 loop errors, ones 64, 128, 192 as the model's, x1 at cycle 10
       within 1.62, 3.46, 0.95 mV of the model's; es_count's kit cells in the power run, at
       the same settings, scanned 4, the ones of bs over the same edges (doc/notes/bench-hold-timestep.md,
       doc/notes/counter-time-step.md)
   * - DR23
     - the model's settling and slew (settled()) are not held against the transistors: its
       SFDR hangs on a function that no run has checked
     - serious
     - es_model's step from the one-step decks' figures (doc/notes/model-step-charge.md): the
       state keeps g / noise gain of the output's shortfall at the end of p2 (0.211 and 0.359 at
       tt, not the whole of it), p2's kick and window, a tanh recovery at the slew rate, p1's
       remainder, b1 and b2 from the measured steps; then the readout of the sampled input on
       x1 (int1_step.sp), es_int2's gain and offset with OTA1 driving x1 (int2_driven.sp) and
       es_int1's slew rate solved for int1_step.sp's held large step; es_bias's ib1 from 10 to
       11.25 uA, since with the solved rate OTA1 recovered ss_cold's largest charges at the edge
       of its window (doc/notes/ota1-slew-ss-cold.md). Judged over the drawn integrators' step
       map by int1_steps and int2_steps, which never feed it (as DR27 revises)
     - rows sndr, sfdr and sfdr_stretch (model) and the project rows int1_steps_worst and
       int2_steps_worst (<= 20 uV), every corner; three recorded attempts in
       doc/notes/model-step-attempts.md
     - model rows met in this run (SNDR 89.85, 91.04, 89.23 dB, SFDR 101.64, 101.88, 101.88 dB
       at tt, ss_cold, ff_hot); with the slew rate solved and ib1 at 10 uA the model had read
       79.73 dB at ss_cold. The step rows missed after three attempts: in this run int1 108.1,
       280.5, 162.3 uV and int2 50.4, 531.3, 296.2 uV (tt, ss_cold, ff_hot), from 1363, 1584,
       1511 and 464, 737, 518 uV in the first attempt; on signoff/pending with the attempts'
       best figures. The attempts' terms: x1 at the decision moves by -1.12, -0.99, -1.31 mV
       per V of the u sampled in that p1; es_int2 driven by OTA1 gains 0.99887 against 0.99759
       from an ideal source, with 0.113 mV of offset (tt); OTA1's rate solved 40.5 V/us at
       ss_cold (42.7 measured), while at tt and ff_hot the held step lies beyond the model's
       reach and the measured rate stays. Left: steps with u near full scale and a small charge
       (about +52 uV per V of u at tt), es_int2 at |x2| over 0.45 V, and ss_cold's largest
       charges, where one tanh rate does not follow a rate that falls during the step
   * - DR24
     - doc/crossings.md was stale and held x1_cycle10 misses (10.8 and 15.7 mV) from a tree
       before the model carried drift and reset residue
     - serious
     - every crossing rerun on one commit, each miss mended or listed (with DR31)
     - `make crossings` on one commit (not rerun since)
     - open: doc/crossings.md still gives the runs of 2026-12-23 and says which rows are stale
   * - DR25
     - the power run simulated es_count's kit cells for 275 cycles (about 38 minutes)
     - minor
     - an 8-cycle window loaded by scan after a 2-cycle reset, counted and shifted out (35
       cycles); power averaged over the counting cycles; the scanned count held to the ones of
       bs at the same edges
     - power's figures (scan_count, ones, power) and its run time
     - in this run 10.9 minutes on one thread (from its files' times), beside six other runs:
       1.392 mW, of which the counter 0.011 mW, scanned count 4 equal to the ones of bs; at tt on 28de5f6 alone, 9.1
       minutes of wall time and 8.4 of CPU
   * - DR26
     - es_int1 is a 953 x 234 um strip: the summing nodes run about 500 um to the array (526
       and 511 fF a side)
     - minor
     - none now: gain, phase margin and the x1 row hold extracted; es_int1 is redrawn around
       a shorter OTA when es_mod is assembled
     - int1_ac, ota1_loop, x1_cycle10 on the extracted core
     - accepted for now; the summing-node capacitance goes into doc/es_int1.md after the redraw
   * - DR27
     - a step-map row that feeds the model cannot fail, and run inside the model bench the map
       would break its 60 s budget
     - serious
     - the model's step from a few block figures of the one-step decks (int1_step.sp,
       int2_step.sp, int2_driven.sp: noise gain, kick, window, tail time constant, slew rate,
       p1's remainder, the readout, the measured and driven steps); int1_steps and int2_steps
       their own benches, once a corner, reading es_model's step through model/tb_es_step.sv;
       fault 1 not claimed for the map. The map at a reduced bias waits for a low-power mode,
       which is not built
     - int1_steps, int2_steps at every corner; the model bench's block time (blocks_seconds)
     - the maps run at tt, ss_cold and ff_hot in this run (210 steps a corner; 17.6 minutes of
       thread time a bench over the three corners); the model's parameters name their decks in
       model/params.tcl. The block budget is missed since int2_driven.sp: the model bench's
       block simulations took 85.1, 93.1 and 79.8 s (tt, ss_cold, ff_hot) in this run, and
       81.8 s at tt alone on one thread beside CI's last runs (2026-12-25, tree of 787f16d:
       int1_step.sp 23.8 s, int2_driven.sp 23.5 s, the comparator's two decks 18.0 s, int2_step.sp
       8.6 s, the AC and .noise decks 4.1 s), against 60 s; open. int2_driven.sp's 24 cycles
       could share int2_step.sp's reset, or its reset be shortened
   * - DR28
     - fault 1 goes blind when es_bias is drawn
     - serious
     - before es_bias gets a layout key, fault 1 moves into a level simulated as written that
       no LVS reads
     - faults check at that step
     - open until es_bias is drawn; es_bias stays schematic today and fault 1 is caught by
       sndr and sfdr (DR17)
   * - DR29
     - the exact sine record might not fit its time limit (about 70 minutes estimated)
     - serious, budget
     - the record in its own configuration, beside the rest; its minutes from a timed
       500-cycle record at the final settings; device bypass only where no step is judged (not
       in the sine deck, DR30); testmode at one input with es_count's RTL through d_cosim
     - a 500-cycle record at tt, one idle thread, with and without device bypass; the sine
       bench's time in CI
     - 500 cycles after 30 of reset at chgtol 1e-16, no marks, 10 ns ceiling (2026-12-25,
       tree of f6b2c3e): 427 s of CPU with bypass, 524 s without, 0 cycles off the loop
       equations in both. Bypass was kept while the loop check showed no lost step, but it put
       the second harmonic of DR30 into the extracted record, so the sine deck runs without
       it: the whole record took 72.5 minutes beside one other (2026-12-25, tree of 4334f11;
       bench limit 95 minutes) and 82.8 minutes in this run (the sine bench 85 minutes), beside
       the main configuration's seven workers, all busy for its first 50 minutes, and with
       es_bias's ib1 at 11.25 uA since DR23; the 500-cycle timing was not repeated at that
       bias. 12 minutes are left under the bench's limit. The power deck keeps bypass (its
       average moved 0.5%, and no step is judged there)
   * - DR30
     - the sine row had 0.6 dB of margin (70.59 dB) and an unexplained loss of about 4 dB
       against the schematic and the ideal loop
     - serious
     - the sine bench runs es_model over the same 4096 cycles with the corner's block
       parameters through the same post (row sinad_gap <= 2 dB) and checks the record's loop
       equations (row sine_loop_equations 0); the loss traced (exact solver, then es_ota1 and
       es_sc1 extracted one at a time, `make sine_leaf`) to device bypass in the sine deck, which
       put an even-order error into the extracted first integrator's steps; the deck runs
       without it
     - rows sine, sinad_gap and sine_loop_equations (electrum_sigma_sine, tt); the records of
       doc/notes/sine-second-harmonic.md
     - met in this run: sinad_db 76.09 dB (6.1 dB over the row, 4.1 dB over the 72 dB aim),
       model_sinad_db 75.81 dB, sinad_gap 0.28 dB, loop_errors 0. With bypass the extracted record
       read 70.18 dB, es_ota1 alone extracted 73.56 and es_sc1 alone 74.73 dB; without it the
       schematic reads 76.42 dB (tree of 4334f11)
   * - DR31
     - crossings must be rerun after each drawing step and after the modes (lp at slow_cold,
       a power-down wake at fast_hot_low)
     - serious
     - crossings from one commit at the end of each drawing step and after the modes
     - `make crossings` (not rerun since)
     - open, with DR24; the modes are not built
   * - DR32
     - first-integrator third harmonic at ss_cold: SNDR 79.1 dB with the transistors' steps
     - serious
     - MOS capacitors on OTA1's cascode gates
     - rows int1_tone_sndr, int1_tone_sfdr
     - 81.5 and 82.9 dB at ss_cold (`signoff sim`, 2026-12-26)
   * - DR33
     - 1 pF at each input pin: SNDR at ss_cold below 80 dB
     - minor
     - datasheet and README name the source: 100 ohm a side, no added pin capacitance
     - none (documents)
     - no row missed with that source
   * - DR34
     - on a slower machine the CI ran 131 minutes: the sine record and fault 2 ran past their
       time-outs, dr7_decision at tt too
     - serious, budget
     - fault 2 as one density run (tt, +0.3 V); dr7_decision's 10 ns ceiling; the other
       configurations niced, their long runs 45 minutes; sine bench 115 minutes
     - CI's wall time (doc/notes/ci-slower-machine.md)
     - dr7_decision 1.3 minutes at tt (5.2 before), same flags; fault 2 caught, faults check
       22 minutes; a CI with int1_tone's corners side by side failed on time-outs at 115
       minutes (the note)
   * - DR35
     - the CI of 764a2c9 ran 117 minutes (the sine bench past 115); on a slower machine the
       record at chgtol 1e-16 would take over two hours
     - serious, budget
     - density, testmode, power and sine records at chgtol 1e-15; int1_tone keeps 1e-16, its
       corners side by side; reltol 2e-3 on the sine record was dropped (4 loop errors)
     - rows density, loop_equations, testmode_count, power, sine, sinad_gap, int1_tone_*
       (doc/notes/ci-record-chgtol.md)
     - per-bench runs of 2026-12-27 in the note: 0 loop errors at every corner and input,
       testmode 126 to 130, power's count held; int1_tone's third harmonic moved 2.8 dB at 1e-15

2. Notes on the runs
--------------------

The loop check of DR8 allows each summer branch 10% and the comparator 30 mV of y. A dead
integrator or summer branch moves y by far more than that.

x1 at cycle 10 is held within 5 mV of the model's at every corner: the model carries the
integrators' reset residue and drift from the block simulations (doc/notes/model-reset-residue.md,
doc/notes/model-drift-window.md). The first integrator's common-mode input vcmi settles 20 to 24
cycles after the reset is released, later than the 10th cycle at which the row reads x1; the row
compares model and transistors at the same cycle from the same reset, so it is not moved by it.

The noise of a clocked circuit is an estimate from .noise, since ngspice's devices are silent in a
transient. No transient figure here includes noise. Extracted, es_ota1's fingers of one size are
merged into one instance, so ota1_noise's five largest contributors name whole devices.

The crossings of the supply, temperature and passive ranges are recorded in doc/crossings.md.
