# -----------------------------------------------------------------------------
# es_bias.py   constant-gm reference, mirrors and vcmi
# -----------------------------------------------------------------------------

from sheet import NFET, PFET_LVT, Sheet

RESISTOR = "res_high_po_0p35"

sheet = Sheet("es_bias", "constant-gm reference, mirrors and vcmi", __file__)
sheet.pins("iopin", "vdd vss ib1 ib2")
sheet.pins("opin", "vcmi")

# constant-gm core

sheet.text(0, -90, "constant-gm core", 0.3)
sheet.fet("M3", PFET_LVT, 0, 0, "vp", "vp", "vdd", "vdd", 8, 2, 2, "mirror diode, L=2 for low CLM")
sheet.fet("M4", PFET_LVT, 300, 0, "vn", "vp", "vdd", "vdd", 8, 2, 2)
sheet.fet("M1", NFET, 300, 200, "vn", "vn", "vss", "vss", 4, 2, 1, "unit W/L 4/2, 10 uA")
sheet.fet("M2", NFET, 0, 200, "vp", "vn", "rs", "vss", 16, 2, 4, "K = 4 units")
sheet.res("R1", RESISTOR, 0, 350, "rs", "vss", "vss", 8.1, "9.6 kohm sets 10 uA")
sheet.cap("C7", -200, 200, "vn", "vss", "10f", "wire estimate")
sheet.cap("C8", -200, 0, "vp", "vss", "10f", "wire estimate")

# start-up

sheet.text(700, -90, "start-up", 0.3)
sheet.fet("M10", PFET_LVT, 700, 0, "start", "vss", "vdd", "vdd", 0.42, 20, 1, "weak pull-up, always on")
sheet.fet("M11", NFET, 700, 200, "start", "vn", "vss", "vss", 1, 1, 1, "pulls start low once vn is up")
sheet.fet("M12", NFET, 700, 400, "vp", "start", "vn", "vss", 1, 1, 1, "vp to vn while the core is off")

# current sinks

sheet.text(1100, 110, "current sinks", 0.3)
sheet.fet("M5", NFET, 1100, 200, "ib1", "vn", "vss", "vss", 4, 2, 1, "ib1 sink 10 uA")
sheet.fet("M6", NFET, 1100, 400, "ib2", "vn", "vss", "vss", 4, 2, 1, "ib2 sink 10 uA")

# vcmi replica

sheet.text(1500, -290, "vcmi replica of OTA1 pair and tail", 0.3)
sheet.res("R2", RESISTOR, 1500, -200, "vdd", "m1", "vss", 43, "tail margin, 4 x 48 kohm")
sheet.res("R3", RESISTOR, 1500, -100, "m1", "m2", "vss", 43)
sheet.res("R4", RESISTOR, 1500, 0, "m2", "m3", "vss", 43)
sheet.res("R5", RESISTOR, 1500, 100, "m3", "tail", "vss", 43, "drop = OTA1 tail Vsd, 0.77 V at tt")
sheet.fet("M13", PFET_LVT, 1500, 250, "pair", "pair", "tail", "tail", 8, 0.5, 1,
          "OTA1 pair replica, 4 uA, well on source")
sheet.fet("M7", NFET, 1500, 450, "pair", "vn", "vss", "vss", 3, 2, 1, "replica plus level-shift current")

# vcmi follower

sheet.text(1900, -90, "vcmi follower", 0.3)
sheet.fet("M8", PFET_LVT, 1900, 0, "shift", "vp", "vdd", "vdd", 2, 2, 1, "level-shift current")
sheet.fet("M14", NFET, 1900, 200, "shift", "shift", "pair", "vss", 1, 1, 1, "level shift, matches M15 density")
sheet.fet("M15", NFET, 2250, 200, "vdd", "shift", "vcmi", "vss", 4, 1, 1, "follower, 10 uA")
sheet.fet("M9", NFET, 2250, 400, "vcmi", "vn", "vss", "vss", 4, 2, 1, "follower sink 10 uA")
for index in range(6):
    note = "vcmi decoupling, 6 x 1.9 pF" if index == 0 else None
    sheet.mim(f"C{index + 1}", 2600 + 120 * index, 200, "vcmi", "vss", 30, 30, note)

sheet.write()
