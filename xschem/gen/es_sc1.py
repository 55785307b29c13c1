# -----------------------------------------------------------------------------
# es_sc1.py   first integrator switches and capacitors
# -----------------------------------------------------------------------------

from sheet import Sheet

SWITCH = (30, 40)
SWITCH_FINGERS = (6, 8)
UNIT = 15.5

sheet = Sheet("es_sc1", "first integrator switches and capacitors", __file__, stack="{output}_stack")
sheet.pins("ipin", "inp inn vcm vcmi vrefp vrefn tmode rst p1 p1b p1d p1db p2 p2b p2d p2db dp dn")
sheet.pins("iopin", "sump sumn outp outn vdd vss")

# bottom-plate switches

sheet.text(-60, -200, "Bottom-plate switches, lvt TGs\n"
           "NMOS 30/0.15, PMOS 40/0.35: 393 ohm worst at ss_cold\n"
           "(0.55-1.25 V); PMOS sets the mid-rail peak")
for column, (side, signal, low, high) in enumerate((("p", "inp", "vrefn", "vrefp"),
                                                    ("n", "inn", "vrefp", "vrefn"))):
    x = column * 500
    tag = side.upper()
    bottom = f"bottom_{side}"
    sheet.text(x - 60, -80, f"{side} side")
    sheet.tg(f"IN{tag}", x, 0, signal, bottom, "input_on", "input_on_b", SWITCH, SWITCH_FINGERS)
    sheet.tg(f"TM{tag}", x, 160, "vcm", bottom, "test_on", "test_on_b", SWITCH, SWITCH_FINGERS)
    sheet.tg(f"RH{tag}", x, 320, high, bottom, "dac_p", "dac_p_b", SWITCH, SWITCH_FINGERS)
    sheet.tg(f"RL{tag}", x, 480, low, bottom, "dac_n", "dac_n_b", SWITCH, SWITCH_FINGERS)
sheet.text(-60, 560, "dp: p side to vrefp, n side to vrefn\ndn: the reverse")

# top-plate and reset switches

x = 1100
sheet.text(x - 60, -200, "Top-plate NMOS, lvt 10/0.15\n"
           "at vcmi (~0.55 V) a plain NMOS suffices;\n"
           "opens on p1/p2 before the bottom plate")
sheet.text(x - 60, 190, "The inp side feeds sumn: the OTA inverts from sumn\n"
           "to outp, so outp - outn steps by +b (u - v vref).")
# devices only: es_sc1 is drawn, and its wiring comes from the extraction
sheet.top_plate(x, 10, 2, 2, None)

# capacitor arrays

x = 1900
sheet.text(x - 60, -200, "Cs1 = 4, Cf1 = 12 units of 15.5 x 15.5 MIM (490 fF)\n"
           "Cs1 1.96 pF a side (1.74 pF at cap low); b = 1/3\n"
           "Top plate (c0) on the summing-node side, bottom plate\n"
           "(c1) toward the switches and the OTA output")
for row, (side, summing, output) in enumerate((("p", "sumn", "outp"), ("n", "sump", "outn"))):
    y = row * 300
    tag = side.upper()
    for unit in range(4):
        sheet.mim(f"CS{tag}{unit}", x + unit * 80, y, f"top_{side}", f"bottom_{side}", UNIT, UNIT)
    for unit in range(12):
        sheet.mim(f"CF{tag}{unit}", x + 380 + unit * 80, y, summing, output, UNIT, UNIT)
    sheet.text(x - 60, y + 80, f"Cs1 {side}")
    sheet.text(x + 320, y + 80, f"Cf1 {summing} - {output}")

# switch gating

y = 800
sheet.text(-60, y - 120, "Switch gating, static CMOS\n"
           "NAND 4/4 drives two 40 um PMOS gates (270 fF),\n"
           "inverter 2/4 two 30 um NMOS gates (100 fF)")
sheet.test_select(0, y, (4, 4), (2, 4))

y = 1150
sheet.text(-60, y - 80, "DAC gating: p2d AND the comparator's held decision (cleared at p1), never the SR latch")
sheet.and_gate("DP", 0, y, ("p2d", "dp"), "dac_p", (4, 4), (2, 4))
sheet.and_gate("DN", 550, y, ("p2d", "dn"), "dac_n", (4, 4), (2, 4))

sheet.write()
