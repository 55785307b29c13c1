# -----------------------------------------------------------------------------
# es_ota.py   folded-cascode OTAs of both integrators
# -----------------------------------------------------------------------------

from sheet import NFET, NFET_LVT, PFET, PFET_LVT, Sheet

RESISTOR = "res_high_po_1p41"

OTA1 = {
    "description": "first integrator OTA, folded cascode",
    "unit_width": 7.5,
    "vbpc_diode": (1, 2.5),
    "vbnc_diode": (1.4, 8),
    "replica_width": 6.25, "replica_note": "5/6 unit, 8.3 uA",
    "replica_cascode_width": 5, "replica_cascode_note": "replica cascode, 8.3 uA",
    "cascode_width": 100, "cascode_length": 1, "cascode_fingers": 20,
    "sink_width": 240, "sink_length": 10, "sink_fingers": 24, "sink_note": "sinks 200 uA, CMFB gate; L 10: flicker",
    "tail_width": 135, "tail_fingers": 18, "tail_note": "tail 18 units, 180 uA",
    "pair_width": 288, "pair_length": 1, "pair_fingers": 32,
    "top_width": 462, "top_fingers": 22, "top_note": "11 units, 110 uA; L 4: flicker, W for 110 uA at L 4",
    "top_length": 4, "pmos_cascode_width": 82.5, "pmos_cascode_fingers": 11,
    "sense_side": 14, "sense_note": "sense 0.4 pF",
    "refresh_side": 7, "refresh_note": "refresh 0.1 pF",
    "probe_length": 2,
    "switch_width": 1,
    "output_wire": "10f",
    "wire_estimates": False, "startup": True,
}

OTA2 = {
    **OTA1,
    "description": "second integrator OTA, folded cascode",
    "vbpc_diode": (1, 2.5), "vbnc_diode": (1.4, 8),
    "replica_width": 8.25, "replica_note": "1.1 units, 11 uA",
    "replica_cascode_width": 4.4, "replica_cascode_note": "replica cascode, 11 uA",
    "cascode_width": 12, "cascode_length": 1, "cascode_fingers": 2,
    "sink_width": 12.5, "sink_length": 1, "sink_fingers": 5, "sink_note": "sinks 55 uA, CMFB gate",
    "tail_width": 37.5, "tail_fingers": 5, "tail_note": "tail 5 units, 50 uA",
    "pair_width": 80, "pair_fingers": 8,
    "top_width": 22.5, "top_fingers": 3, "top_note": "3 units, 30 uA",
    "top_length": 1, "pmos_cascode_width": 22.5, "pmos_cascode_fingers": 3,
    "sense_side": 8, "sense_note": "sense 0.13 pF",
    "refresh_side": 4, "refresh_note": "refresh 0.03 pF",
    "wire_estimates": True, "startup": False,
}


def bias(sheet, size):
    """Cascode bias from ib."""
    unit = size["unit_width"]
    sheet.text(0, -180, "bias from ib", 0.3)
    sheet.fet("MREF", PFET, 0, 0, "refc", "ib", "vdd", "vdd", unit, 1, 1, "reference unit, 10 uA")
    sheet.fet("MREFC", PFET, 0, 250, "ib", "vbpc", "refc", "vdd", unit, 0.5, 1, "cascode: unit Vsd as in the mirrors")
    sheet.fet("MB1", PFET, 300, 0, "vbn", "ib", "vdd", "vdd", unit / 2, 1, 1, "half unit, 5 uA")
    sheet.fet("MNB", NFET, 300, 250, "vbn", "vbn", "vss", "vss", 2, 1, 1)
    sheet.fet("MNB2", NFET, 600, 250, "vbpc", "vbn", "vss", "vss", 2, 1, 1, "5 uA")
    sheet.fet("MPC", PFET, 600, 0, "vbpc", "vbpc", "vdd", "vdd", *size["vbpc_diode"], 1, "weak diode: vbpc")
    sheet.fet("MB2", PFET, 900, 0, "b2c", "ib", "vdd", "vdd", unit / 2, 1, 1, "half unit, 5 uA")
    sheet.fet("MB2C", PFET, 900, 250, "vbnc", "vbpc", "b2c", "vdd", unit / 2, 0.5, 1)
    sheet.fet("MNC", NFET, 900, 500, "vbnc", "vbnc", "vss", "vss", *size["vbnc_diode"], 1, "weak diode: vbnc")

    replica = size["replica_width"]
    sheet.fet("MB3", PFET, 1200, 0, "b3c", "ib", "vdd", "vdd", replica, 1, 1, size["replica_note"])
    sheet.fet("MB3C", PFET, 1200, 250, "vbcm", "vbpc", "b3c", "vdd", replica, 0.5, 1)
    sheet.fet("MRC", NFET, 1200, 500, "vbcm", "vbnc", "rf", "vss", size["replica_cascode_width"],
              size["cascode_length"], 1, size["replica_cascode_note"])
    finger = size["sink_width"] / size["sink_fingers"]
    finger = int(finger) if finger == int(finger) else finger
    sheet.fet("MRS", NFET, 1200, 750, "rf", "vbcm", "vss", "vss", finger,
              size["sink_length"], 1, "replica sink, one finger: vbcm")


def core(sheet, size):
    """Tail, lvt pair, folded cascode."""
    sheet.text(0, 900, "folded cascode core", 0.3)
    sheet.fet("MTAIL", PFET, 300, 1100, "tail", "ib", "vdd", "vdd", size["tail_width"], 1,
              size["tail_fingers"], size["tail_note"])
    pair = (size["pair_width"], size["pair_length"], size["pair_fingers"])
    sheet.fet("M1", PFET_LVT, 150, 1400, "foldn", "inp", "tail", "tail", *pair, "lvt pair, well on source")
    sheet.fet("M2", PFET_LVT, 450, 1400, "foldp", "inn", "tail", "tail", *pair)

    top = (size["top_width"], size["top_length"], size["top_fingers"])
    pmos_cascode = (size["pmos_cascode_width"], 0.5, size["pmos_cascode_fingers"])
    cascode = (size["cascode_width"], size["cascode_length"], size["cascode_fingers"])
    sink = (size["sink_width"], size["sink_length"], size["sink_fingers"])
    sheet.fet("MTP", PFET, 900, 1100, "topp", "ib", "vdd", "vdd", *top, size["top_note"])
    sheet.fet("MTN", PFET, 1250, 1100, "topn", "ib", "vdd", "vdd", *top)
    sheet.fet("MPCP", PFET, 900, 1350, "outp", "vbpc", "topp", "vdd", *pmos_cascode)
    sheet.fet("MPCN", PFET, 1250, 1350, "outn", "vbpc", "topn", "vdd", *pmos_cascode)
    sheet.fet("MCP", NFET, 900, 1600, "outp", "vbnc", "foldp", "vss", *cascode)
    sheet.fet("MCN", NFET, 1250, 1600, "outn", "vbnc", "foldn", "vss", *cascode)
    sheet.fet("MSP", NFET, 900, 1850, "foldp", "vcmfb", "vss", "vss", *sink, size["sink_note"])
    sheet.fet("MSN", NFET, 1250, 1850, "foldn", "vcmfb", "vss", "vss", *sink)


def common_mode(sheet, size):
    """Switched-capacitor common-mode feedback."""
    sheet.text(1700, 900, "switched-capacitor common-mode feedback", 0.3)
    sense, refresh = size["sense_side"], size["refresh_side"]
    sheet.mim("CC1", 1700, 1100, "outp", "vcms", sense, sense, size["sense_note"])
    sheet.mim("CC2", 2000, 1100, "outn", "vcms", sense, sense)
    sheet.res("RCM", RESISTOR, 2300, 1100, "vcms", "vcmfb", "vss", size["probe_length"],
              "common-mode loop probe point, ~0.6 kohm")
    sheet.mim("CSP", 1700, 1400, "cap_ap", "cap_bp", refresh, refresh, size["refresh_note"])
    sheet.mim("CSN", 2000, 1400, "cap_an", "cap_bn", refresh, refresh)

    def switch(name, model, x, y, drain, gate, source, bulk):
        if model.startswith("n"):
            width, length = size["switch_width"], 0.15
        else:
            width, length = 2 * size["switch_width"], 0.35
        sheet.fet(name, model, x, y, drain, gate, source, bulk, width, length)

    sheet.text(1700, 1600, "p2: refresh to vcm and vbcm", 0.2)
    switch("MS1", NFET_LVT, 1700, 1750, "cap_ap", "p2", "vcm", "vss")
    switch("MS2", PFET_LVT, 1700, 1950, "cap_ap", "p2b", "vcm", "vdd")
    switch("MS3", NFET_LVT, 2000, 1750, "cap_an", "p2", "vcm", "vss")
    switch("MS4", PFET_LVT, 2000, 1950, "cap_an", "p2b", "vcm", "vdd")
    switch("MS5", NFET, 2300, 1750, "cap_bp", "p2", "vbcm", "vss")
    switch("MS6", NFET, 2600, 1750, "cap_bn", "p2", "vbcm", "vss")

    if size["startup"]:
        sheet.text(2900, 1600, "start-up: both outputs high ties vcmfb to vbcm", 0.2)
        sheet.fet("MSU1", NFET, 2900, 1750, "vcmfb", "outp", "su", "vss", 1, 0.5)
        sheet.fet("MSU2", NFET, 2900, 1950, "su", "outn", "vbcm", "vss", 1, 0.5)

    sheet.text(1700, 2100, "p1: onto the outputs", 0.2)
    switch("MS7", NFET_LVT, 1700, 2250, "outp", "p1", "cap_ap", "vss")
    switch("MS8", PFET_LVT, 1700, 2450, "outp", "p1b", "cap_ap", "vdd")
    switch("MS9", NFET_LVT, 2000, 2250, "outn", "p1", "cap_an", "vss")
    switch("MS10", PFET_LVT, 2000, 2450, "outn", "p1b", "cap_an", "vdd")
    switch("MS11", NFET, 2300, 2250, "vcms", "p1", "cap_bp", "vss")
    switch("MS12", NFET, 2600, 2250, "vcms", "p1", "cap_bn", "vss")


def wires(sheet, size):
    """Wire estimates."""
    sheet.text(0, 2150, "wire estimates", 0.3)
    output = size["output_wire"]
    loads = (("outp", output), ("outn", output), ("foldp", "5f"), ("foldn", "5f"), ("tail", "5f"), ("vcms", "5f"))
    for index, (net, value) in enumerate(loads):
        sheet.cap(f"CW{index + 1}", 150 * index, 2300, net, "vss", value)


for cell, size in (("es_ota1", OTA1), ("es_ota2", OTA2)):
    sheet = Sheet(cell, size["description"], __file__)
    sheet.pins("ipin", "inp inn")
    sheet.pins("opin", "outp outn")
    sheet.pins("ipin", "vcm")
    sheet.pins("iopin", "ib")
    sheet.pins("ipin", "p1 p1b p2 p2b")
    sheet.pins("iopin", "vdd vss")

    bias(sheet, size)
    core(sheet, size)
    common_mode(sheet, size)
    if size["wire_estimates"]:
        wires(sheet, size)

    sheet.write()
