#!/usr/bin/env python3
"""Cap bank schematic writer."""

import pathlib

from schematic_writer import g, junctions

UNIT_MIM_UM = 3.9
SWITCH_W_UM = 6
SWITCH_FINGERS = 3
TAIL_W_UM = 0.3
DRIVE = (1, 2, 4, 8)
MOS_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"


def header():
    return ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            "T {cap_bank (written by cap_bank.py, do not edit by hand)} -400 -560 0 0 0.5 0.5 {}",
            "T {unit MIM 3.9u x 3.9u (22.8 fF): effective step near 17.5 fF drawn, once the off branch and its wiring are taken off} -400 -500 0 0 0.2 0.2 {}",
            "T {switch W 6u: Q near 25 on, off node near 3.5 fF, so the off branch keeps a fifth of its MIM} -400 -470 0 0 0.2 0.2 {}",
            "T {no keeper: every unit is on at start-up (logic), so each off node starts at the DC potential of S} -400 -440 0 0 0.2 0.2 {}",
            "T {tail switch (W 0.3u) beside each switch opens about 0.3 ns later through a kit delay cell, so X stays on S while the big switch opens} -400 -410 0 0 0.2 0.2 {}",
            "T {only the tail's own charge is left on X (about 9 mV at ss_cold against 70 to 100 mV without it); drivers scale with the units driven} -400 -380 0 0 0.2 0.2 {}",
            "T {no wire loads here: the drawn layout (layout/cap_bank.tcl) carries them} -400 -350 0 0 0.2 0.2 {}"]


def pins():
    names = [("ipin", "G"), ("iopin", "S"), ("ipin", "CODE0"), ("ipin", "CODE1"), ("ipin", "CODE2"),
             ("ipin", "CODE3"), ("iopin", "VDD"), ("iopin", "VSS")]
    return [f"C {{{kind}.sym}} -560 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}"
            for index, (kind, name) in enumerate(names)]


def label(x, y, net, serial):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{serial} lab={net}}}"


def mos(name, x, y, width, fingers):
    area_d, area_s, perimeter_d, perimeter_s = junctions(width, fingers)
    return (f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name}\nl=0.13u\nw={width}u\nng={fingers}\nm=1\n"
            f"model=sg13_lv_nmos\nspiceprefix=X\nad={g(area_d)}e-12 as={g(area_s)}e-12 pd={g(perimeter_d)}u ps={g(perimeter_s)}u\n"
            f"format=\"{MOS_FORMAT}\"\n}}")


def unit(index, bit, serial):
    x, lines = 200 * index, []
    node = f"X{index}"
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} 0 0 0 {{name=C{index}\nmodel=cap_cmim\n"
                 f"w={UNIT_MIM_UM}e-6\nl={UNIT_MIM_UM}e-6\nm=1\nspiceprefix=X}}")
    lines += [label(x, -30, "G", serial), label(x, 30, node, serial + 1)]
    lines.append(mos(f"M{index}", x, 200, SWITCH_W_UM, SWITCH_FINGERS))
    lines += [label(x + 20, 170, node, serial + 2), label(x - 20, 200, f"ON{bit}", serial + 3),
              label(x + 20, 230, "S", serial + 4), label(x + 20, 200, "VSS", serial + 5)]
    lines.append(mos(f"MT{index}", x, 400, TAIL_W_UM, 1))
    lines += [label(x + 20, 370, node, serial + 8), label(x - 20, 400, f"TAIL{bit}", serial + 9),
              label(x + 20, 430, "S", serial + 10), label(x + 20, 400, "VSS", serial + 11)]
    return lines


def driver(bit, serial):
    y, size = 400 + 80 * bit, DRIVE[bit]
    return [f"C {{sg13g2_stdcells/sg13g2_buf_{size}.sym}} -200 {y} 0 0 {{name=x{bit} VDD=VDD VSS=VSS prefix=sg13g2_ }}",
            label(-240, y, f"CODE{bit}", serial), label(-160, y, f"ON{bit}", serial + 1),
            f"C {{sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym}} -200 {y + 40} 0 0 {{name=xd{bit} VDD=VDD VSS=VSS prefix=sg13g2_ }}",
            label(-240, y + 40, f"ON{bit}", serial + 2), label(-160, y + 40, f"TAIL{bit}", serial + 3)]


def main():
    lines, serial = header() + pins(), 1
    for index in range(1, 16):
        lines += unit(index, (index).bit_length() - 1, serial)
        serial += 12
    for bit in range(4):
        lines += driver(bit, serial)
        serial += 4
    path = pathlib.Path(__file__).with_name("cap_bank.sch")
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.name}: 15 units with tail switches, 4 drivers and 4 delay cells")


if __name__ == "__main__":
    main()
