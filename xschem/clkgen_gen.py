#!/usr/bin/env python3
import argparse
import textwrap
from pathlib import Path

PORTS = [
    ("clk", "in"), ("en_sig", "in"), ("en_loop", "in"), ("rst", "in"), ("tsel", "in"),
    ("order3", "in"),
    ("p1", "out"), ("p1_b", "out"), ("p2", "out"), ("p2_b", "out"),
    ("sig_in1", "out"), ("sig_in1_b", "out"), ("sig_lcm2", "out"), ("sig_lcm2_b", "out"),
    ("sig_rcm1e", "out"), ("sig_rcm1e_b", "out"), ("sig_rcm2e", "out"), ("sig_rcm2e_b", "out"),
    ("sig_sum1e", "out"), ("sig_sum1e_b", "out"), ("sig_sum2e", "out"), ("sig_sum2e_b", "out"),
    ("loop_in1", "out"), ("loop_in1_b", "out"), ("loop_in2", "out"), ("loop_in2_b", "out"),
    ("loop_lcm1", "out"), ("loop_lcm1_b", "out"), ("loop_lcm2", "out"), ("loop_lcm2_b", "out"),
    ("loop_rcm1e", "out"), ("loop_rcm1e_b", "out"), ("loop_rcm2e", "out"),
    ("loop_rcm2e_b", "out"), ("loop_sum1e", "out"), ("loop_sum1e_b", "out"),
    ("loop_sum2e", "out"), ("loop_sum2e_b", "out"),
    ("rst_q", "out"), ("rst_q_b", "out"), ("tsel_q", "out"), ("tsel_q_b", "out"),
    ("m3", "out"), ("m3_b", "out"), ("sec_in1", "out"), ("sec_in1_b", "out"),
    ("vdd", "inout"), ("vss", "inout"),
]

# Gated outputs as (set, name, rail, kind)
OUTPUTS = [
    ("sig", "in1", "ph1", "or"), ("sig", "lcm2", "ph2", "and"),
    ("sig", "rcm1e", "ph1e", "or"), ("sig", "rcm2e", "ph2e", "or"),
    ("sig", "sum1e", "ph1e", "and"), ("sig", "sum2e", "ph2e", "and"),
    ("loop", "in1", "ph1", "or"), ("loop", "in2", "ph2", "or"),
    ("loop", "lcm1", "ph1", "and"), ("loop", "lcm2", "ph2", "and"),
    ("loop", "rcm1e", "ph1e", "or"), ("loop", "rcm2e", "ph2e", "or"),
    ("loop", "sum1e", "ph1e", "and"), ("loop", "sum2e", "ph2e", "and"),
    ("sec", "in1", "ph1", "and"),
]

# SIZES (W in um as (NMOS, PMOS), L = 0.15 um unless given)
DRIVER = (3.0, 7.0)
MODE_DRIVER = (3.0, 7.0)
COMPLEMENT = (4.5, 10.5)
GATE_NAND = (6.0, 7.0)
GATE_NOR = (4.0, 14.0)
CLOCK_INV = (1.0, 2.0)
REQUEST_NAND = (1.0, 1.0)
EARLY_NOR = (1.5, 4.5)
EARLY_INVERSE = (2.5, 5.5)
LATE_NOR = (2.5, 10.0)
LOGIC_INV = (0.42, 0.84)
LEAD_INV = (1.0, 2.0)
LATCH_INV = (1.5, 3.0)
MODE_BUFFER = (1.0, 2.0)
KEEPER = (0.42, 0.42)
TRANSFER = (0.64, 0.64)
KEEPER_LENGTH = 2.5
GAP_STAGES = 2
GAP_LENGTH = 1.4
LEAD_LENGTH = 1.3

MOS_PROPS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

PIN_SYMBOL = {"in": "ipin", "out": "opin", "inout": "iopin"}


def fmt(value):
    return f"{value:g}"


def widths(size):
    return f"{fmt(size[0])} / {fmt(size[1])} um"


class Sheet:
    """Places transistors on a grid, each pin tied to a net by a label."""

    def __init__(self):
        self.lines = []
        self.devices = 0
        self.labels = 0
        self.column = 0
        self.row = 0

    def text(self, body, x, y, size=0.2, columns=60):
        body = "\n".join(textwrap.wrap(body, columns))
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.labels} lab={net}}}")

    def mos(self, kind, x, y, drain, gate, source, width, length=0.15):
        self.devices += 1
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        bulk = "vss" if kind == "n" else "vdd"
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name=M{self.devices} L={fmt(length)} W={fmt(width)} nf=1 mult=1 "
                          f"model={model} spiceprefix=X\n{MOS_PROPS}}}")
        drain_y, source_y = (y - 30, y + 30) if kind == "n" else (y + 30, y - 30)
        self.label(x + 20, drain_y, drain, True)
        self.label(x + 20, source_y, source, True)
        self.label(x - 20, y, gate, False)
        self.label(x + 20, y, bulk, True)

    def place(self, note, devices):
        """Places one gate, given as (kind, drain, gate, source, width, length) rows."""
        x = self.column * 720
        y = self.row * 260
        self.text(note, x - 40, y - 110)
        for index, (kind, drain, gate, source, width, length) in enumerate(devices):
            self.mos(kind, x + 40 + index * 160, y, drain, gate, source, width, length)
        self.column += 1
        if self.column == 8:
            self.column = 0
            self.row += 1

    def new_row(self, title):
        if self.column:
            self.column = 0
            self.row += 1
        self.text(title, -40, self.row * 260 - 150, 0.4, 200)
        self.row += 1


def inv(sheet, note, a, y, size, length=0.15):
    wn, wp = size
    sheet.place(note, [("n", y, a, "vss", wn, length), ("p", y, a, "vdd", wp, length)])


def nand2(sheet, note, near, far, y, size):
    """NAND2 whose input near sits next to the output in the NMOS stack."""
    wn, wp = size
    middle = f"{y}_stack"
    sheet.place(note, [("n", y, near, middle, wn, 0.15), ("n", middle, far, "vss", wn, 0.15),
                       ("p", y, near, "vdd", wp, 0.15), ("p", y, far, "vdd", wp, 0.15)])


def nor2(sheet, note, near, far, y, size):
    """NOR2 whose input near sits next to the output in the PMOS stack."""
    wn, wp = size
    middle = f"{y}_stack"
    sheet.place(note, [("n", y, near, "vss", wn, 0.15), ("n", y, far, "vss", wn, 0.15),
                       ("p", middle, far, "vdd", wp, 0.15), ("p", y, near, middle, wp, 0.15)])


def latch(sheet, name, data, enable, enable_b, load, output=None, size=LATCH_INV):
    """Jam latch, transparent while enable is high. Its output is the inverse of data."""
    store = f"{name}_store"
    output = output or name
    sheet.place(f"latch input gate, {fmt(TRANSFER[0])} um so that it overrides the keeper at once",
                [("n", store, enable, data, TRANSFER[0], 0.15),
                 ("p", store, enable_b, data, TRANSFER[1], 0.15)])
    inv(sheet, f"latch inverter, {widths(size)} for {load}", store, output, size)
    inv(sheet, f"latch keeper, L = {fmt(KEEPER_LENGTH)} um so that the input gate overrides it",
        output, store, KEEPER, KEEPER_LENGTH)
    return output


def chain(sheet, note, start, name, stages, length):
    node = start
    for index in range(stages):
        out = f"{name}{index + 1}"
        inv(sheet, note, node, out, LOGIC_INV, length)
        node = out
    return node


def complement(sheet, node, out):
    inv(sheet, f"complement driver, {widths(COMPLEMENT)} so that it follows its line closely",
        node, out, COMPLEMENT)


def driver(sheet, node, out):
    inv(sheet, f"output driver, {widths(DRIVER)} for 0.3 ns edges into about 300 fF", node, out,
        DRIVER)


def build():
    sheet = Sheet()
    for index, (port, direction) in enumerate(PORTS):
        sheet.lines.append(f"C {{devices/{PIN_SYMBOL[direction]}.sym}} -600 {index * 30} 0 0 "
                           f"{{name=p{index + 1} lab={port}}}")

    sheet.new_row("CLOCK INPUT AND PHASE CORE")
    inv(sheet, "clock input, small load on the 50 ohm source", "clk", "clk_b", CLOCK_INV)
    inv(sheet, "clock buffer, small", "clk_b", "clk_buf", CLOCK_INV)
    for phase, clock, other in (("1", "clk_buf", "2"), ("2", "clk_b", "1")):
        request = f"req{phase}_b"
        nand2(sheet, f"phase {phase} request, waits for the other late phase to end",
              f"ph{other}_b", clock, request, REQUEST_NAND)
        if phase == "2":
            inv(sheet, "request for the g latches, minimum", request, f"req{phase}", LOGIC_INV)
        delayed = chain(sheet, f"gap delay, L = {fmt(GAP_LENGTH)} um sets the non-overlap",
                        request, f"req{phase}_delay", GAP_STAGES, GAP_LENGTH)
        early = f"ph{phase}e"
        nor2(sheet, f"early rail, starts after the gap and ends at once, {widths(EARLY_NOR)} "
             f"for the latches, its inverse and the lead delay", delayed, request, early,
             EARLY_NOR)
        inv(sheet, f"early rail inverse, {widths(EARLY_INVERSE)} for four output gates and "
            f"the latches", early, f"{early}_b", EARLY_INVERSE)
        lead = f"ph{phase}_delay"
        inv(sheet, f"lead delay, L = {fmt(LEAD_LENGTH)} um sets how far the early phase leads",
            early, f"{lead}1", LOGIC_INV, LEAD_LENGTH)
        inv(sheet, f"lead delay, {widths(LEAD_INV)} for the late rail gate", f"{lead}1",
            f"{lead}2", LEAD_INV)
        nor2(sheet, f"late rail inverse, {widths(LATE_NOR)} for three output gates, a driver "
             f"and a request gate", early, f"{lead}2", f"ph{phase}_b", LATE_NOR)

    sheet.new_row("MODE RETIMING")
    sheet.text("Latch l1 is open through phase 1 and closes as ph1e falls, just after the "
               "falling clock edge. It feeds the phase-1 OR and phase-2 AND gates, which "
               "ignore it until phase 1 ends. Latch l2 copies l1 in phase 2 and feeds the "
               "phase-1 AND and phase-2 OR gates, which ignore it until phase 2 ends. No "
               "output moves except on a phase edge, and a mode change first shows in the gap "
               "before phase 2. Latch g passes rst, tsel and order3 in that same gap, and order3 "
               "reaches the sec_in1 gate through its own l2 latch as the enables do. Each OR gate "
               "takes its enable two stages after the latch, because its rail inverse falls "
               "one stage after the latch opens.", -40, sheet.row * 260 - 150, columns=100)
    sheet.row += 1
    for mode in ("sig", "loop"):
        park_l1 = latch(sheet, f"en_{mode}_l1", f"en_{mode}", "ph1e", "ph1e_b",
                        "two output gates and a buffer", f"{mode}_park_l1")
        inv(sheet, f"mode buffer, {widths(MODE_BUFFER)} for two output gates and a latch",
            park_l1, f"{mode}_en_l1", MODE_BUFFER)
        park_l2 = latch(sheet, f"en_{mode}_l2", f"{mode}_en_l1", "ph2e", "ph2e_b",
                        "up to two output gates and a buffer", f"{mode}_park_l2")
        inv(sheet, f"mode buffer, {widths(MODE_BUFFER)} for up to two output gates", park_l2,
            f"{mode}_en_l2", MODE_BUFFER)
    for mode in ("rst", "tsel"):
        captured = latch(sheet, f"{mode}_l1", mode, "ph1e", "ph1e_b", "one latch input",
                         size=LOGIC_INV)
        applied = latch(sheet, f"{mode}_g", captured, "req2", "req2_b", "one output driver")
        driver(sheet, applied, f"{mode}_q_b")
        driver(sheet, f"{mode}_q_b", f"{mode}_q")

    captured = latch(sheet, "order3_l1", "order3", "ph1e", "ph1e_b",
                     "one latch input and a buffer", size=LOGIC_INV)
    applied = latch(sheet, "order3_g", captured, "req2", "req2_b", "one mode driver")
    for node, out in ((applied, "m3_b"), ("m3_b", "m3")):
        inv(sheet, f"mode driver, {widths(MODE_DRIVER)} so that m3 settles early in the gap, "
            f"with 0.3 ns edges into 150 fF of switch gates and wire", node, out, MODE_DRIVER)
    inv(sheet, "mode buffer, minimum, for one latch input", captured, "sec_en_l1", LOGIC_INV)
    latch(sheet, "order3_l2", "sec_en_l1", "ph2e", "ph2e_b", "one output gate",
          "sec_park_l2")

    sheet.new_row("PHASE OUTPUTS")
    sheet.text("Each phase and gated line comes straight from its gate and its complement "
               "from one inverter, so the NMOS of each of their transmission gates switches "
               "first. The other order moved the tone's THD by about 10 dB. rst_q, tsel_q and m3 "
               "come from a driver and an inverter with the complement first.", -40,
               sheet.row * 260 - 150, columns=100)
    sheet.row += 1
    for phase in ("1", "2"):
        driver(sheet, f"ph{phase}_b", f"p{phase}")
        complement(sheet, f"p{phase}", f"p{phase}_b")

    sheet.new_row("GATED OUTPUTS")
    for mode, name, rail, kind in OUTPUTS:
        out = f"{mode}_{name}"
        group = "l1" if (rail.startswith("ph1") == (kind == "or")) else "l2"
        if kind == "or":
            nand2(sheet, f"output NAND, {widths(GATE_NAND)}, as strong as a driver",
                  f"{rail}_b", f"{mode}_en_{group}", out, GATE_NAND)
        else:
            nor2(sheet, f"output NOR, {widths(GATE_NOR)}, as strong as a driver and as quick "
                 f"to fall as the NANDs", f"{rail}_b", f"{mode}_park_{group}", out, GATE_NOR)
        complement(sheet, out, f"{out}_b")

    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    note = ("T {Generated by clkgen_gen.py. Edit the script, not this file.} "
            "-600 -300 0 0 0.4 0.4 {}")
    return "\n".join(header + [note] + sheet.lines) + "\n", sheet.devices


def main():
    parser = argparse.ArgumentParser(description="Write clkgen.sch.")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent),
                        help="folder for the schematic (default: beside this script)")
    args = parser.parse_args()
    text, devices = build()
    (Path(args.out) / "clkgen.sch").write_text(text)
    print(f"clkgen.sch: {devices} transistors")


if __name__ == "__main__":
    main()
