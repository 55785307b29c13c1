# -----------------------------------------------------------------------------
# es_cmp.py   StrongARM comparator, SR latch and reset logic
# -----------------------------------------------------------------------------

from sheet import NFET, PFET, Sheet

LENGTH = 0.15
GATE = (0.65, 1.3)
DRIVER = (1.0, 2.0)
LATCH = (1.0, 1.3)
SENSE = (2.0, 1.3)
DELAY = (0.5, 1.0)
DELAY_LENGTH = 1.0

sheet = Sheet("es_cmp", "StrongARM comparator, SR latch and reset logic", __file__, first_number=21)
sheet.pins("ipin", "inp inn clkc p1 rst")
sheet.pins("opin", "dp dn rs rsb d db bs")
sheet.pins("iopin", "vdd vss")

# StrongARM latch

sheet.text(0, -190, "StrongARM latch, precharged high while clkc is low", 0.3)
sheet.fet("M7", PFET, 0, -100, "lm", "clkc", "vdd", "vdd", 1, LENGTH, 1, "precharge")
sheet.fet("M5", PFET, 200, -100, "lm", "lp", "vdd", "vdd", 1, LENGTH, 1, "small latch: less differential kickback")
sheet.fet("M6", PFET, 400, -100, "lp", "lm", "vdd", "vdd", 1, LENGTH, 1)
sheet.fet("M8", PFET, 600, -100, "lp", "clkc", "vdd", "vdd", 1, LENGTH, 1)
sheet.fet("M3", NFET, 200, 50, "lm", "lp", "fn", "vss", 1, LENGTH, 1, "cross-coupled pair")
sheet.fet("M4", NFET, 400, 50, "lp", "lm", "fp", "vss", 1, LENGTH, 1)
sheet.fet("M9", PFET, 0, 150, "fn", "clkc", "vdd", "vdd", 1, LENGTH, 1, "precharge of the pair drains")
sheet.fet("M10", PFET, 600, 150, "fp", "clkc", "vdd", "vdd", 1, LENGTH, 1)
sheet.fet("M1", NFET, 200, 250, "fn", "inp", "tail", "vss", 8, LENGTH, 2, "input pair: W=8 for speed at ss_cold")
sheet.fet("M2", NFET, 400, 250, "fp", "inn", "tail", "vss", 8, LENGTH, 2)
sheet.fet("M0", NFET, 300, 400, "tail", "clkc", "vss", "vss", 8, LENGTH, 2, "tail, 0.6 ns at ss_cold")
sheet.cap("C1", 800, -50, "lm", "vss", "2f", "wire estimate")
sheet.cap("C2", 900, -50, "lp", "vss", "2f", "wire estimate")

# decision sense

sheet.text(1100, -190, "decision sense: set_p when lm falls, cross-coupled NORs", 0.3)
sheet.text(1100, 20, "Both latch nodes dip together (0.78 V at ss_cold) before they part. The\n"
           "cross-coupled pair lets only one of set_p and set_n rise, and a held decision\n"
           "blocks the other side for the rest of the cycle.", 0.2)
sheet.nor(None, 1500, -60, ("lm", "set_n", "dn"), "set_p", SENSE)
sheet.nor(None, 1900, -60, ("lp", "set_p", "dp"), "set_n", SENSE)

# held decision for the DAC

sheet.text(1100, 140, "dp and dn: set by the decision, cleared when p1 rises", 0.3)
sheet.text(1100, 560, "The StrongARM resets when clk rises, before p2d falls. The held\n"
           "decision keeps the DAC gate closed until p2d has opened the switch.", 0.2)
sheet.nor(None, 1100, 300, ("p1", "hold_p"), "keep_p", GATE)
sheet.nor(None, 1400, 300, ("set_p", "keep_p"), "hold_p", GATE)
sheet.nor(None, 1700, 300, ("p1", "hold_n"), "keep_n", GATE)
sheet.nor(None, 2000, 300, ("set_n", "keep_n"), "hold_n", GATE)
sheet.inv(None, 2300, 300, "hold_p", "dp", DRIVER, note="drives the DAC gating")
sheet.inv(None, 2500, 300, "hold_n", "dn", DRIVER)

# summer reset

sheet.text(2800, 140, "rs: valid, delayed on its rise, until p1 rises,\n"
           "so the summer also takes the StrongARM's reset kick", 0.3)
sheet.text(2800, 560, "A summer reset during regeneration moves the inputs and flipped a\n"
           "half-made decision, so rs waits about 1 ns after valid. rst also holds rs\n"
           "outside p1, so that a summer node left out of range at power-up cannot stop\n"
           "the decisions, while the first sample after reset is taken as in operation.", 0.2)
sheet.nand(None, 2800, 300, ("hold_p", "hold_n"), "valid", GATE)
sheet.inv(None, 3100, 300, "valid", "valid_slow", DELAY, DELAY_LENGTH)
sheet.inv(None, 3300, 300, "valid_slow", "valid_late", DELAY, DELAY_LENGTH)
sheet.nand(None, 3500, 300, ("valid", "valid_late"), "rs_wait", GATE)
sheet.nor(None, 2800, 1000, ("rstb", "p1"), "rst_idle", GATE)
sheet.inv(None, 3200, 1000, "rst_idle", "rst_idle_b", GATE)
sheet.nand(None, 3800, 300, ("rs_wait", "rst_idle_b"), "rs_drive", GATE)
sheet.inv(None, 4100, 300, "rs_drive", "rsb", DRIVER)
sheet.inv(None, 4300, 300, "rsb", "rs", DRIVER, note="drives the summer reset")

# SR latch

sheet.text(0, 640, "NAND SR latch, rst forces d = 0", 0.3)
sheet.inv(None, 0, 720, "rst", "rstb", GATE)
sheet.nand(None, 300, 720, ("dp", "rstb"), "setb", LATCH)
sheet.nand(None, 700, 720, ("dn", "rstb"), "resetb", LATCH)
sheet.nand(None, 1100, 720, ("setb", "db"), "d", LATCH)
sheet.nand(None, 1500, 720, ("resetb", "d", "rstb"), "db", LATCH)

# bs buffer

sheet.text(2000, 640, "bs buffer", 0.3)
sheet.inv(None, 2000, 720, "d", "dbuffer", GATE)
sheet.inv(None, 2200, 720, "dbuffer", "bs", DRIVER)

sheet.write()
