#!/usr/bin/env python3
"""Cap bank schematic writer."""

import pathlib

UNIT_MIM_UM = 3.8
SWITCH_W_UM = 6
SWITCH_FINGERS = 3
JUNCTION = "ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u"
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"


def header():
    return ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            "T {cap_bank (written by cap_bank.py, do not edit by hand)} -400 -560 0 0 0.5 0.5 {}",
            "T {unit MIM 3.8u x 3.8u (21.7 fF): effective step near 18 fF once the off branch is taken off} -400 -500 0 0 0.2 0.2 {}",
            "T {switch W 6u: Q near 25 on, off node near 3.5 fF, so the off branch keeps a fifth of its MIM} -400 -470 0 0 0.2 0.2 {}",
            "T {no keeper: every unit is on at start-up (logic), so each off node starts at the DC potential of S} -400 -440 0 0 0.2 0.2 {}"]


def pins():
    names = [("ipin", "G"), ("iopin", "S"), ("ipin", "CODE0"), ("ipin", "CODE1"), ("ipin", "CODE2"),
             ("ipin", "CODE3"), ("iopin", "VDD"), ("iopin", "VSS")]
    return [f"C {{{kind}.sym}} -560 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}"
            for index, (kind, name) in enumerate(names)]


def label(x, y, net, serial):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{serial} lab={net}}}"


def unit(index, bit, serial):
    x, lines = 200 * index, []
    node = f"X{index}"
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} 0 0 0 {{name=C{index}\nmodel=cap_cmim\n"
                 f"w={UNIT_MIM_UM}e-6\nl={UNIT_MIM_UM}e-6\nm=1\nspiceprefix=X}}")
    lines += [label(x, -30, "G", serial), label(x, 30, node, serial + 1)]
    lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} 200 0 0 {{name=M{index}\nl=0.13u\nw={SWITCH_W_UM}u\n"
                 f"ng={SWITCH_FINGERS}\nm=1\nmodel=sg13_lv_nmos\nspiceprefix=X\n{JUNCTION}\nformat=\"{MOS_FORMAT}\"\n}}")
    lines += [label(x + 20, 170, node, serial + 2), label(x - 20, 200, f"ON{bit}", serial + 3),
              label(x + 20, 230, "S", serial + 4), label(x + 20, 200, "VSS", serial + 5)]
    lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x + 80} 100 0 0 {{name=CP{index}\nmodel=cparasitic\nC=1.5f\nspiceprefix=X}}")
    lines += [label(x + 80, 70, node, serial + 6), label(x + 80, 130, "VSS", serial + 7)]
    return lines


def driver(bit, serial):
    y = 400 + 80 * bit
    return [f"C {{sg13g2_stdcells/sg13g2_buf_2.sym}} -200 {y} 0 0 {{name=x{bit} VDD=VDD VSS=VSS prefix=sg13g2_ }}",
            label(-240, y, f"CODE{bit}", serial), label(-160, y, f"ON{bit}", serial + 1)]


def wires(serial):
    lines = ["T {estimated wire loads of the G and S rails} 3200 -100 0 0 0.2 0.2 {}"]
    for index, (net, farad) in enumerate((("G", "10f"), ("S", "8f"))):
        x = 3200 + 80 * index
        lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} 0 0 0 {{name=CW{index}\nmodel=cparasitic\nC={farad}\nspiceprefix=X}}")
        lines += [label(x, -30, net, serial + 2 * index), label(x, 30, "VSS", serial + 2 * index + 1)]
    return lines


def main():
    lines, serial = header() + pins(), 1
    for index in range(1, 16):
        lines += unit(index, (index).bit_length() - 1, serial)
        serial += 8
    for bit in range(4):
        lines += driver(bit, serial)
        serial += 2
    lines += wires(serial)
    path = pathlib.Path(__file__).with_name("cap_bank.sch")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}: 15 units, 4 drivers")


if __name__ == "__main__":
    main()
