# -----------------------------------------------------------------------------
# sheet.py   writer for the generated xschem leaf schematics
# -----------------------------------------------------------------------------

"""Kit devices with a net label on every pin coordinate: the labels alone
make the netlist, so a sheet has no wires.  Devices are netlisted in the
order they are placed."""

import os

HEADER = ("v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}")
RULE = "-" * 64
KIT = "sky130_fd_pr"
SHEETS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROJECT = os.path.dirname(SHEETS)

NFET = "nfet_01v8"
PFET = "pfet_01v8"
NFET_LVT = "nfet_01v8_lvt"
PFET_LVT = "pfet_01v8_lvt"

LOGIC_LENGTH = 0.15
TEXT_SIZE = 0.25
NOTE_SIZE = 0.2
BANNER_SIZE = 0.35


class Sheet:
    """One leaf schematic, written to xschem/<cell>.sch."""

    def __init__(self, cell, description, script, stack="{output}_s{index}", first_number=1):
        self.cell = cell
        self.description = description
        self.script = os.path.relpath(os.path.abspath(script), PROJECT)
        self.stack = stack
        self.number = first_number - 1
        self.lines = []
        self.points = []
        self.label_count = 0
        self.pin_count = 0
        self.nets_at = {}

    # primitives

    def symbol(self, path, x, y, attributes, rotation=0):
        self.points.append((x, y))
        self.lines.append(f"C {{{path}}} {x} {y} {rotation} 0 {{{attributes}}}")

    def text(self, x, y, words, size=TEXT_SIZE):
        self.points.append((x, y))
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def note(self, x, y, words):
        if words:
            self.text(x, y, words, NOTE_SIZE)

    def label(self, x, y, net, left=False):
        # xschem joins whatever touches one point: two nets there would short
        if self.nets_at.setdefault((x, y), net) != net:
            raise ValueError(f"{self.cell}: {net} and {self.nets_at[(x, y)]} meet at ({x}, {y})")
        self.label_count += 1
        self.symbol("devices/lab_pin.sym", x, y,
                    f"name=l{self.label_count} sig_type=std_logic lab={net}", 0 if left else 2)

    def pins(self, kind, nets, x=-500, pitch=40):
        """Ports in subcircuit order, one column."""
        for net in nets.split():
            self.symbol(f"devices/{kind}.sym", x, self.pin_count * pitch,
                        f"name=p{self.pin_count + 1} lab={net}")
            self.pin_count += 1

    def serial(self):
        """Next numbered device name."""
        self.number += 1
        return f"M{self.number}"

    def names(self, name, suffixes):
        """M<name><suffix>, or numbered names if name is None."""
        if name is None:
            return [self.serial() for _ in suffixes]
        return [f"M{name}{suffix}" for suffix in suffixes]

    # kit devices

    def fet(self, name, model, x, y, drain, gate, source, bulk, width, length, fingers=1, note=None):
        self.symbol(f"{KIT}/{model}.sym", x, y,
                    f"name={name} L={length} W={width} nf={fingers} mult=1 model={model} spiceprefix=X")
        top, bottom = (drain, source) if model.startswith("n") else (source, drain)
        self.label(x + 20, y - 30, top)
        self.label(x - 20, y, gate, left=True)
        self.label(x + 20, y + 30, bottom)
        self.label(x + 20, y, bulk)
        self.note(x + 90, y - 10, note)

    def mim(self, name, x, y, top, bottom, width, length, note=None):
        self.symbol(f"{KIT}/cap_mim_m3_1.sym", x, y,
                    f"name={name} model=cap_mim_m3_1 W={width} L={length} MF=1 spiceprefix=X")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.note(x + 40, y - 10, note)

    def res(self, name, model, x, y, plus, minus, body, length, note=None):
        self.symbol(f"{KIT}/{model}.sym", x, y,
                    f"name={name} L={length} model={model} mult=1 spiceprefix=X")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.label(x - 20, y, body, left=True)
        self.note(x + 40, y - 10, note)

    def cap(self, name, x, y, plus, minus, value, note=None):
        self.symbol("devices/capa.sym", x, y, f"name={name} m=1 value={value}")
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        self.note(x + 40, y - 10, note)

    # logic, widths as (nmos, pmos)

    def tg(self, name, x, y, drain, source, on, off, widths, fingers=(1, 1)):
        """Transmission gate: lvt NMOS on on, lvt PMOS on off."""
        nmos, pmos = self.names(name, ("N", "P"))
        self.fet(nmos, NFET_LVT, x, y, drain, on, source, "vss", widths[0], 0.15, fingers[0])
        self.fet(pmos, PFET_LVT, x + 150, y, drain, off, source, "vdd", widths[1], 0.35, fingers[1])

    def dummy_tg(self, name, x, y, node, on, off, widths):
        """Half-size gate shorted on node, driven the other way, so that it takes
        back the channel charge that the transmission gate leaves there."""
        nmos, pmos = self.names(name, ("N", "P"))
        self.fet(nmos, NFET_LVT, x, y, node, off, node, "vss", widths[0] / 2, 0.15)
        self.fet(pmos, PFET_LVT, x + 150, y, node, on, node, "vdd", widths[1] / 2, 0.35)

    def inv(self, name, x, y, signal, output, widths, length=LOGIC_LENGTH, note=None):
        """Inverter, PMOS above NMOS."""
        pmos, nmos = self.names(name, ("P", "N"))
        self.fet(pmos, PFET, x, y, output, signal, "vdd", "vdd", widths[1], length, note=note)
        self.fet(nmos, NFET, x, y + 100, output, signal, "vss", "vss", widths[0], length)

    def gate_names(self, name, inputs, output):
        """Device names (PMOS then NMOS, one for each input) and the stack's inner nets."""
        letters = "ABCDEFGH"[:len(inputs)]
        names = self.names(name, [f"P{letter}" for letter in letters] + [f"N{letter}" for letter in letters])
        middles = [self.stack.format(output=output, index=index) for index in range(1, len(inputs))]
        if len(set(middles)) != len(middles):
            raise ValueError(f"{self.cell}: stack names of {output} repeat")
        return names, middles

    def nand(self, name, x, y, inputs, output, widths):
        """NAND: PMOS in a row, NMOS stack with the first input on top."""
        names, middles = self.gate_names(name, inputs, output)
        chain = [output] + middles + ["vss"]
        for index, signal in enumerate(inputs):
            self.fet(names[index], PFET, x + 150 * index, y, output, signal, "vdd", "vdd", widths[1], LOGIC_LENGTH)
        for index, signal in enumerate(inputs):
            self.fet(names[len(inputs) + index], NFET, x, y + 100 + 80 * index,
                     chain[index], signal, chain[index + 1], "vss", widths[0], LOGIC_LENGTH)

    def nor(self, name, x, y, inputs, output, widths):
        """NOR: NMOS in a row, PMOS stack with the first input at the supply."""
        names, middles = self.gate_names(name, inputs, output)
        chain = ["vdd"] + middles + [output]
        for index, signal in enumerate(inputs):
            self.fet(names[index], PFET, x, y - 80 * (len(inputs) - 1 - index),
                     chain[index + 1], signal, chain[index], "vdd", widths[1], LOGIC_LENGTH)
        for index, signal in enumerate(inputs):
            self.fet(names[len(inputs) + index], NFET, x + 150 * index, y + 100,
                     output, signal, "vss", "vss", widths[0], LOGIC_LENGTH)

    def and_gate(self, prefix, x, y, inputs, output, nand_widths, inverter_widths):
        """NAND <prefix>A to <output>_b, inverter <prefix>I."""
        self.nand(f"{prefix}A", x, y, inputs, f"{output}_b", nand_widths)
        self.inv(f"{prefix}I", x + 300, y, f"{output}_b", output, inverter_widths)

    # blocks shared by cells

    def test_select(self, x, y, nand_widths, inverter_widths):
        """input_on, test_on: p1d steered by tmode."""
        self.inv("TI", x, y, "tmode", "tmode_b", (0.5, 1))
        self.and_gate("IN", x + 250, y, ("p1d", "tmode_b"), "input_on", nand_widths, inverter_widths)
        self.and_gate("TM", x + 800, y, ("p1d", "tmode"), "test_on", nand_widths, inverter_widths)

    def top_plate(self, x, width, fingers, reset_width, summing_wire):
        """Integrator top-plate and reset switches."""
        for offset, side, summing in ((0, "p", "sumn"), (200, "n", "sump")):
            tag = side.upper()
            self.fet(f"MTS{tag}", NFET_LVT, x + offset, 0, f"top_{side}", "p1", "vcmi", "vss", width, 0.15, fingers)
            self.fet(f"MTT{tag}", NFET_LVT, x + offset, 120, f"top_{side}", "p2", summing, "vss", width, 0.15, fingers)

        self.text(x - 60, 270, "Reset: summing nodes to vcmi,\noutputs shorted (lvt TG)")
        self.fet("MRSP", NFET_LVT, x, 360, "sump", "rst", "vcmi", "vss", reset_width, 0.15)
        self.fet("MRSN", NFET_LVT, x + 200, 360, "sumn", "rst", "vcmi", "vss", reset_width, 0.15)
        self.tg("RO", x, 480, "outp", "outn", "rst", "rst_b", (2, 4))
        self.inv("RI", x, 620, "rst", "rst_b", (0.5, 1))

        if summing_wire:
            self.cap("CWSP", x + 400, 0, "sump", "vss", summing_wire)
            self.cap("CWSN", x + 500, 0, "sumn", "vss", summing_wire)

    # output

    def write(self):
        """xschem/<cell>.sch, banner above the top left corner."""
        left = min(x for x, _ in self.points)
        top = min(y for _, y in self.points)
        banner = "\n".join((RULE, f"{self.cell}.sch   {self.description}",
                            f"generated by {self.script}: edit the script, not this file", RULE))
        lines = list(HEADER)
        lines.append(f"T {{{banner}}} {left} {top - 250} 0 0 {BANNER_SIZE} {BANNER_SIZE} {{}}")
        lines.extend(self.lines)
        path = os.path.join(SHEETS, f"{self.cell}.sch")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        print(f"wrote {os.path.relpath(path, PROJECT)}")
