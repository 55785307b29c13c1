# es_int1: first integrator, drawn

OTA1 (es_ota1) and its switches and capacitors (es_sc1), drawn by one Magic script
(`mag/es_int1.tcl`, `make layout`) from the kit's device generators. The script writes
build/layout/*.mag and es_int1.gds; mag/extract.tcl (also run by `make layout`) extracts es_ota1
and es_sc1 into build/pex/, parallel fingers merged, which is what the modulator benches simulate;
`make layout_png` draws the picture below.

![es_int1 layout](plots/es_int1_layout.png)

## Plan

| cell | size (um) | plan |
|---|---|---|
| es_sc1 | 279 x 178 | one row of switches and gating gates (NMOS on a vss rail, PMOS on a vdd rail; the four top-plate switches 5 um apart), a metal2 channel above it (phases and gating nearest the row and along all of it, then the plates, outputs and summing nodes in mirror order, each beside DC nets), and the Cs1 / Cf1 array above the channel: 10 x 6 units of 15.5 x 15.5 um, core 8 x 4 (Cs1 4 and Cf1 12 a side) point-symmetric about the centre, a ring of 28 dummies with both plates on vss |
| es_ota1 | 756 x 81 | two rows: the sinks below; bias (with the cascode gates' MOS capacitors, 60 / 10 and 30 / 10), NMOS cascodes, CMFB switches and resistor, PMOS bias, tail, tops, PMOS cascodes and the input pair (own n-well on the tail) above; each row with its channel, joined by metal3 trunks; CMFB and sampling capacitors right of the trunks |
| es_int1 | 1051 x 234 | es_ota1 left, its channel under es_sc1's; the eleven shared nets jog across the gap on metal3 |

Matched devices (input pair, tops, both cascodes, sinks) are split in halves placed
A B B A between dummies whose terminals all sit on the body net. Every device has its own guard
ring; every terminal rises on a metal3 stub to its net's metal2 track.

## Specification

| figure | tt | ss_cold | ff_hot | limit | how |
|---|---|---|---|---|---|
| DRC (KLayout deck and Magic) | 0 | | | 0 | `signoff run signoff/es_int1.toml --only drc,lvs` |
| LVS | match | | | match | the same run |
| int1_ac.gain_db, OTA1 in situ, extracted | 73.74 | 74.47 | 65.29 | >= 60 dB | sign-off run of a clean clone of 787f16d, 2026-12-25, with es_bias's ib1 at 11.25 uA (73.97, 74.23, 68.83 dB at 10 uA, 2026-12-23) |
| wiring between the leaves on sump, sumn, x1p, x1n | 4.8, 6.5, 7.0, 5.4 fF | | | | es_int1's extraction less its leaves' (`signoff extract`), drawing before es_sc1's channel was reordered; 10 fF each in spice/es_int1w.spice |
| summing-node capacitance in es_int1's extraction, sump / sumn | 526 / 511 fF | | | | `signoff extract signoff/es_int1.toml es_int1`; of which about 280 fF lies between the Cf1 plates' nets, in parallel with Cf1 (4.8%), against 108 fF across Cs1 (5.6%): the first integrator's steps are about 1% large (doc/notes/layout-sc1-offset.md) |
| area | 245,646 um2 | | | | es_int1.area_um2, `signoff run signoff/es_int1.toml`, 2026-12-26 |

Fault 3 (tests/faults/cf1_unit_other_side.patch) turns the top-left Cf1 unit of the p side into
an n-side unit; lvs then fails on XCFP0 and XCFN0 (2643 and 3123 um2 of MIM against 2883).
