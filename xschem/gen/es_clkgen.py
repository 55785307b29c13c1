# -----------------------------------------------------------------------------
# es_clkgen.py   two-phase non-overlapping clock with delayed phases
# -----------------------------------------------------------------------------

from sheet import Sheet

LOGIC = (1, 2)
DELAY = (0.5, 1)
RESET = (0.5, 1)
PHASE = (2, 4)
COMPLEMENT = (1, 2)
LATE = (1, 2)
DELAY_LENGTH = 0.65
FEEDBACK_LENGTH = 1.0

sheet = Sheet("es_clkgen", "two-phase non-overlapping clock with delayed phases", __file__,
              stack="{output}_stack")
sheet.pins("ipin", "clk rst_n")
sheet.pins("opin", "p1 p1b p1d p1db p2 p2b p2d p2db clkc rst")
sheet.pins("iopin", "vdd vss")

# clock input

sheet.text(-60, -200, "Clock input")
sheet.inv("CI", 0, 0, "clk", "clock_b", LOGIC)
sheet.inv("CB", 200, 0, "clock_b", "clock", LOGIC)

# phase chains

for row, (index, other, clock) in enumerate(((1, 2, "clock"), (2, 1, "clock_b"))):
    y = 400 + row * 600
    phase = f"p{index}"
    sheet.text(-60, y - 140, f"Phase {index}: NAND with the other phase's late feedback")
    sheet.nand(f"N{index}", 0, y, (clock, f"p{other}_done"), f"{phase}_nand", (1, 1))
    sheet.inv(f"A{index}", 300, y, f"{phase}_nand", f"{phase}_on", LOGIC)
    sheet.inv(f"B{index}", 500, y, f"{phase}_on", f"{phase}_on_b", LOGIC)
    sheet.inv(f"D{index}", 700, y, f"{phase}_on_b", phase, PHASE)
    sheet.inv(f"E{index}", 900, y, f"{phase}_on", f"{phase}b", COMPLEMENT)
    sheet.inv(f"S{index}", 1150, y, f"{phase}_on_b", f"{phase}_slow", DELAY, DELAY_LENGTH)
    sheet.inv(f"T{index}", 1350, y, f"{phase}_slow", f"{phase}_late_b", DELAY, DELAY_LENGTH)
    sheet.inv(f"F{index}", 1550, y, f"{phase}_late_b", f"{phase}d", LATE)
    sheet.inv(f"G{index}", 1750, y, f"{phase}_late_b", f"{phase}_late", LOGIC)
    sheet.inv(f"H{index}", 1950, y, f"{phase}_late", f"{phase}db", LATE)
    sheet.inv(f"K{index}", 2200, y, f"{phase}db", f"{phase}_hold", DELAY, FEEDBACK_LENGTH)
    sheet.inv(f"L{index}", 2400, y, f"{phase}_hold", f"{phase}_done", DELAY, FEEDBACK_LENGTH)
    sheet.cap(f"CW{index}", 2650, y, phase, "vss", "20f")
    sheet.cap(f"CWD{index}", 2750, y, f"{phase}d", "vss", "20f")
    sheet.cap(f"CWB{index}", 2850, y, f"{phase}db", "vss", "20f")

sheet.text(1100, 240, f"Delay pair, L = {DELAY_LENGTH}: p1d lags p1 by 0.3-1 ns")
sheet.text(2150, 240, f"Feedback pair, L = {FEEDBACK_LENGTH}: sets the 1-4 ns gap")
sheet.text(650, 1500, "Phase drivers: p1, p2 2/4 (about 130 fF each); the rest 1/2\n"
           "Gate loads of es_sc1 + es_sc2 + es_sum (charge per edge, tt):\n"
           "p1 27 fF, p2 29 fF, p1d 39 fF, p1db 34 fF, p2d 28 fF, p2db 18 fF, rst 13 fF.\n"
           "Both OTAs' SC common-mode feedback and the phase wiring: about 100 fF\n"
           "on p1, p1b, p2, p2b; StrongARM clock about 40 fF on clkc.\n"
           "The wide TG gates of es_sc1 are driven by gating inside that cell.")

# comparator clock and reset

y = 1900
sheet.text(-60, y - 200, "Comparator clock: rises 0.3-0.5 ns after p1d has fallen, falls as clk rises.\n"
           "The comparator holds dp and dn itself until p1 rises. Taken from the loaded\n"
           "p1d net, so the summer's gates are off before the StrongARM's kickback.")
sheet.inv("CJ", 0, y, "p1d", "p1d_sensed", DELAY)
sheet.inv("CL", 200, y, "p1d_sensed", "p1d_late", DELAY)
sheet.nor("CK", 450, y, ("clock", "p1d_late"), "clkc", LOGIC)
sheet.text(800, y - 140, "Reset, buffered")
sheet.inv("R1", 800, y, "rst_n", "reset_early", RESET)
sheet.inv("R2", 1000, y, "reset_early", "reset_early_b", RESET)
sheet.inv("R3", 1200, y, "reset_early_b", "rst", LOGIC)

sheet.write()
