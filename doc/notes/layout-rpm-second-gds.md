# Layout: the CMFB resistor read as a generic poly resistor

es_ota1 passed LVS on its own, but inside es_int1 its high-resistance poly resistor came out as
res_generic_po and LVS failed. The script wrote es_sc1.gds, es_ota1.gds and es_int1.gds in one Magic
session; in every GDS write after the first, Magic left the rpm layer (86/20) out of the
resistor's cell, and without rpm the extractor sees plain poly. The script now saves every cell as
.mag and writes one GDS, es_int1.gds, once. The models configuration reads the leaves as .mag, so
that Magic writes each of them fresh.
