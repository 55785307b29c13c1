# -----------------------------------------------------------------------------
# es_sum.py   passive feed-forward summer, 3 : 11 : 4
# -----------------------------------------------------------------------------

from sheet import Sheet

SWITCH = (2, 4)
RESET = (4, 8)
RESET_FINGERS = (1, 2)
UNIT = 4.85
GROUPS = (("input", 3), ("first", 11), ("second", 4))

sheet = Sheet("es_sum", "passive feed-forward summer, 3 : 11 : 4", __file__, stack="{output}_stack")
sheet.pins("ipin", "up un x1p x1n x2p x2n vcm tmode p1d p1db rs rsb")
sheet.pins("opin", "sp sn")
sheet.pins("iopin", "vdd vss")

# bottom-plate switches

sheet.text(-60, -200, "Bottom-plate switches, lvt TGs 2/0.15 + 4/0.35 (4.7 kohm\n"
           "worst at ss_cold, 2.6 ns with the 11-unit group)\n"
           "Top reset 4/0.15 + 8/0.35 (2.2 kohm, 2 ns on 0.9 pF)")
for column, (side, signal, first, second, top) in enumerate((("p", "up", "x1p", "x2p", "sp"),
                                                            ("n", "un", "x1n", "x2n", "sn"))):
    x = column * 500
    tag = side.upper()
    sheet.text(x - 60, -80, f"{side} side")
    sheet.tg(f"U{tag}", x, 0, signal, f"input_{side}", "input_on", "input_on_b", SWITCH)
    sheet.tg(f"T{tag}", x, 140, "vcm", f"input_{side}", "test_on", "test_on_b", SWITCH)
    sheet.tg(f"A{tag}", x, 280, first, f"first_{side}", "p1d", "p1db", SWITCH)
    sheet.tg(f"B{tag}", x, 420, second, f"second_{side}", "p1d", "p1db", SWITCH)
    sheet.dummy_tg(f"DU{tag}", x + 1600, 0, f"input_{side}", "input_on", "input_on_b", SWITCH)
    sheet.dummy_tg(f"DT{tag}", x + 1600, 140, f"input_{side}", "test_on", "test_on_b", SWITCH)
    sheet.dummy_tg(f"DA{tag}", x + 1600, 280, f"first_{side}", "p1d", "p1db", SWITCH)
    sheet.dummy_tg(f"DB{tag}", x + 1600, 420, f"second_{side}", "p1d", "p1db", SWITCH)
    sheet.tg(f"RU{tag}", x, 600, "vcm", f"input_{side}", "rs", "rsb", SWITCH)
    sheet.tg(f"RA{tag}", x, 740, "vcm", f"first_{side}", "rs", "rsb", SWITCH)
    sheet.tg(f"RB{tag}", x, 880, "vcm", f"second_{side}", "rs", "rsb", SWITCH)
    sheet.tg(f"RT{tag}", x, 1020, "vcm", top, "rs", "rsb", RESET, RESET_FINGERS)
    sheet.cap(f"CWT{tag}", x + 330, 1020, top, "vss", "10f")
sheet.text(-60, 520, "Reset to vcm on rs (valid, until p1 rises)")
sheet.text(1540, -80, "Half-size dummies: the top node floats, so the gates'\n"
           "channel charge at p1d's fall would reach the comparator.\n"
           "Without them ff_hot read 28 mV of error at the comparator.")
sheet.text(830, 1000, "wire\nestimates")

# capacitor groups

x = 1100
sheet.text(x - 60, -200, "3 : 11 : 4 units of 4.85 x 4.85 MIM (50 fF)\n"
           "Top plate (c0) on the floating comparator node\n"
           "Both sides use identical unit cells: mismatch is\n"
           "the MIM's own (about 0.5% on an 11-unit group)")
for row, (side, top) in enumerate((("p", "sp"), ("n", "sn"))):
    y = row * 300
    column = 0
    for group, count in GROUPS:
        for unit in range(count):
            name = f"C{group[0].upper()}{side.upper()}{unit}"
            sheet.mim(name, x + column * 80, y, top, f"{group}_{side}", UNIT, UNIT)
            column += 1
        column += 1
    sheet.text(x - 60, y + 60, f"{side} side: u 3, x1 11, x2 4")

# input or vcm

y = 800
sheet.text(x - 60, y - 120, "Input or vcm on p1d, by tmode")
sheet.test_select(x, y, (1, 1), (0.5, 1))

sheet.write()
