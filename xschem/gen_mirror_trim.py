#!/usr/bin/env python3
"""Write mirror_trim.sch, the cascoded trim mirror, with one instance per unit."""

import pathlib

OUTPUT = pathlib.Path(__file__).with_name("mirror_trim.sch")

PINS = [
    ("ipin", "IREF"),
    ("opin", "IOUT"),
    ("ipin", "EN"),
    ("ipin", "TRIM4"),
    ("ipin", "TRIM3"),
    ("ipin", "TRIM2"),
    ("ipin", "TRIM1"),
    ("ipin", "TRIM0"),
    ("iopin", "VDD"),
    ("iopin", "VSS"),
]

# Narrow, long units run at a higher inversion level, which lowers their gm/I and the
# channel noise per unit of current.
MIRROR_W, MIRROR_L = 0.42, 4.4

# Keep the cascode gate small. A trim write charges its line from VC, and the
# dip on VC reaches IOUT through VB until R x C(VC) has passed.
CASCODE_W, CASCODE_L = 0.42, 0.3

# bias
BIAS_RES_L = 35
# Three decaps only. With the long units VB already settles slowly, and a fourth
# decap stretches the wake-up at slow.
VB_CAP_W, VB_CAP_L, VB_CAP_COUNT = 6, 7, 3

# VC carries no decap of its own. EN or a write charges the cascode lines from VC, and
# VC recovers with C(VC) (R + 1/gm), so a decap there only stretches the wake-up.

# gating logic
LOGIC_N_W, LOGIC_P_W, LOGIC_L = 0.42, 0.42, 0.15
SWITCH_N_W, SWITCH_P_W, SWITCH_L = 0.42, 0.42, 0.15

# The cascode gate line VC is the IREF pin itself.
VC = "IREF"

# branch name, units, cascode gate line, drain net
# Code 16 turns on 66 units, so IOUT is 66 / 14 of IREF.
BRANCHES = [("ref", 14, VC, "VB"), ("base", 50, "line_base", "IOUT")]
BRANCHES += [(f"bit{k}", 2 ** k, f"line_bit{k}", "IOUT") for k in range(5)]

ROW_UNITS = 16
UNIT_PITCH_X = 180
ROW_PITCH_Y = 320

FET_TEMPLATE = """name={name}
L={L}
W={W}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
"""


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, right=True):
        self.label_count += 1
        flip = 1 if right else 0
        self.lines.append(
            f"C {{lab_pin.sym}} {x} {y} 0 {flip} "
            f"{{name=l{self.label_count} sig_type=std_logic lab={net}}}"
        )

    def pin(self, kind, net, x, y):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p_{net} lab={net}}}")

    def fet(self, kind, name, x, y, w, length, drain, gate, source, body, reason):
        # kit symbols put D at the top for nfet and S at the top for pfet
        props = FET_TEMPLATE.format(name=name, L=length, W=w, model=f"{kind}_01v8")
        self.lines.append(f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{{props}}}")
        top, bottom = (drain, source) if kind == "nfet" else (source, drain)
        self.label(top, x + 20, y - 30)
        self.label(bottom, x + 20, y + 30)
        self.label(body, x + 20, y)
        self.label(gate, x - 20, y, right=False)
        self.text(reason, x + 35, y + 35, 0.15)

    def resistor(self, name, x, y, length, plus, minus, body, reason):
        props = f"name={name}\nL={length}\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1\n"
        self.lines.append(f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{{props}}}")
        self.label(plus, x, y - 30)
        self.label(minus, x, y + 30)
        self.label(body, x - 20, y, right=False)
        self.text(reason, x + 35, y + 35, 0.15)

    def write(self, path):
        header = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        path.write_text("\n".join(header + self.lines) + "\n")


def draw_pins(sheet):
    for index, (kind, net) in enumerate(PINS):
        sheet.pin(kind, net, -400, index * 40)


def draw_units(sheet):
    row = 0
    for branch, count, line, drain in BRANCHES:
        for index in range(count):
            column = index % ROW_UNITS
            if column == 0:
                y = row * ROW_PITCH_Y
                row += 1
            if index == 0:
                sheet.text(f"{branch}: {count} units, cascode gate {line}", 0, y - 90, 0.3)
            x = column * UNIT_PITCH_X
            middle = f"mid_{branch}{index}"
            sheet.fet("nfet", f"Mcascode_{branch}{index}", x, y, CASCODE_W, CASCODE_L,
                      drain, line, middle, "VSS", "small gate: trim writes barely move VC")
            sheet.fet("nfet", f"Mmirror_{branch}{index}", x, y + 140, MIRROR_W, MIRROR_L,
                      middle, "VB", "VSS", "VSS", "0.42/4.4: low gm/I, low channel noise")
    return row * ROW_PITCH_Y


def draw_bias(sheet, top):
    sheet.text("bias: IREF (VC) through the resistor into VB", 0, top - 90, 0.3)
    sheet.resistor("Rbias", 0, top, BIAS_RES_L, VC, "VB", "VSS",
                   "36k: mirror Vds near 0.42 V")
    for index in range(VB_CAP_COUNT):
        sheet.fet("nfet", f"Mdecap_vb{index}", 200 + index * UNIT_PITCH_X, top, VB_CAP_W, VB_CAP_L,
                  "VSS", "VB", "VSS", "VSS", "3 x 42um2: filters VB, short wake-up")


def draw_gating(sheet, top):
    sheet.text("gating: NAND2 on VDD, then a VC-to-VSS inverter per line", 0, top - 90, 0.3)
    x = 0
    for k in range(5):
        drive, stack, line = f"drive_bit{k}", f"stack_bit{k}", f"line_bit{k}"
        sheet.fet("pfet", f"Mnand_pa_bit{k}", x, top, LOGIC_P_W, LOGIC_L,
                  drive, f"TRIM{k}", "VDD", "VDD", "minimum: static, no speed need")
        sheet.fet("pfet", f"Mnand_pb_bit{k}", x + UNIT_PITCH_X, top, LOGIC_P_W, LOGIC_L,
                  drive, "EN", "VDD", "VDD", "minimum: static, no speed need")
        sheet.fet("nfet", f"Mnand_na_bit{k}", x, top + 140, LOGIC_N_W, LOGIC_L,
                  drive, f"TRIM{k}", stack, "VSS", "minimum: static, no speed need")
        sheet.fet("nfet", f"Mnand_nb_bit{k}", x, top + 280, LOGIC_N_W, LOGIC_L,
                  stack, "EN", "VSS", "VSS", "minimum: static, no speed need")
        draw_line_switch(sheet, x + 2 * UNIT_PITCH_X, top, f"bit{k}", drive, line)
        x += 4 * UNIT_PITCH_X

    sheet.fet("pfet", "Minv_p_base", x, top, LOGIC_P_W, LOGIC_L,
              "drive_base", "EN", "VDD", "VDD", "minimum: static, no speed need")
    sheet.fet("nfet", "Minv_n_base", x, top + 140, LOGIC_N_W, LOGIC_L,
              "drive_base", "EN", "VSS", "VSS", "minimum: static, no speed need")
    draw_line_switch(sheet, x + UNIT_PITCH_X, top, "base", "drive_base", "line_base")


def draw_line_switch(sheet, x, y, branch, drive, line):
    # Tie the PMOS body to VC. On VDD its threshold would rise by the body effect at slow.
    sheet.fet("pfet", f"Mline_p_{branch}", x, y, SWITCH_P_W, SWITCH_L,
              line, drive, VC, VC, "minimum: only charges gates")
    sheet.fet("nfet", f"Mline_n_{branch}", x, y + 140, SWITCH_N_W, SWITCH_L,
              line, drive, "VSS", "VSS", "minimum: only discharges gates")


def main():
    sheet = Sheet()
    sheet.text("Generated by gen_mirror_trim.py. Do not edit by hand, rerun the script.", -400, -200, 0.4)
    draw_pins(sheet)
    bottom = draw_units(sheet)
    draw_bias(sheet, bottom + 100)
    draw_gating(sheet, bottom + 500)
    sheet.write(OUTPUT)


if __name__ == "__main__":
    main()
