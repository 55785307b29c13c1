# -----------------------------------------------------------------------------
# es_sc2.py   second integrator switches and capacitors
# -----------------------------------------------------------------------------

from sheet import Sheet

SWITCH = (6, 10)
SWITCH_FINGERS = (2, 2)
UNIT = 6.92

sheet = Sheet("es_sc2", "second integrator switches and capacitors", __file__, stack="{output}_stack")
sheet.pins("ipin", "inp inn vcm vcmi rst p1 p1b p1d p1db p2 p2b p2d p2db")
sheet.pins("iopin", "sump sumn outp outn vdd vss")

# bottom-plate switches

sheet.text(-60, -200, "Bottom-plate switches, lvt TGs\n"
           "NMOS 6/0.15, PMOS 10/0.35: 1.8 kohm worst at ss_cold,\n"
           "0.7 ns with Cs2; x1 sits at 0.9 +- 0.2 V")
for column, (side, signal) in enumerate((("p", "inp"), ("n", "inn"))):
    x = column * 500
    tag = side.upper()
    bottom = f"bottom_{side}"
    sheet.text(x - 60, -80, f"{side} side")
    sheet.tg(f"IN{tag}", x, 0, signal, bottom, "p1d", "p1db", SWITCH, SWITCH_FINGERS)
    sheet.tg(f"CM{tag}", x, 160, "vcm", bottom, "p2d", "p2db", SWITCH, SWITCH_FINGERS)
    sheet.cap(f"CWB{tag}", x + 330, 80, bottom, "vss", "5f")
sheet.text(830, 70, "wire\nestimates")

# top-plate and reset switches

x = 1100
sheet.text(x - 60, -200, "Top-plate NMOS, lvt 4/0.15\nat vcmi (~0.55 V)")
sheet.text(x - 60, 190, "The inp side feeds sumn: the OTA inverts from sumn\n"
           "to outp, so outp - outn steps by +(inp - inn).")
sheet.top_plate(x, 4, 1, 1, "5f")

# capacitor arrays

x = 1900
sheet.text(x - 60, -200, "Cs2 = Cf2 = 4 units of 6.92 x 6.92 MIM (100 fF)\n"
           "Top plate (c0) on the summing-node side")
for row, (side, summing, output) in enumerate((("p", "sumn", "outp"), ("n", "sump", "outn"))):
    y = row * 300
    tag = side.upper()
    for unit in range(4):
        sheet.mim(f"CS{tag}{unit}", x + unit * 80, y, f"top_{side}", f"bottom_{side}", UNIT, UNIT)
        sheet.mim(f"CF{tag}{unit}", x + 380 + unit * 80, y, summing, output, UNIT, UNIT)
    sheet.text(x - 60, y + 80, f"Cs2 {side}")
    sheet.text(x + 320, y + 80, f"Cf2 {summing} - {output}")

sheet.write()
