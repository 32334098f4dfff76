#!/usr/bin/env python3
"""Comparator schematic writer."""
import importlib.util, sys, math

from schematic_writer import junctions as junction

def fmt_area(a_um2):
    return f"{a_um2 * 1e-12:.4g}"

def fmt_len(p_um):
    return f"{p_um:.4g}u"

def fmt_w(x):
    s = f"{x:.4g}"
    return s + "u"

PIN_OFF = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cmim": {"P": (0, -30), "M": (0, 30)},
    "cpara": {"P": (0, -30), "M": (0, 30)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "inv_1": {"A": (-40, 0), "Y": (40, 0)},
    "inv_2": {"A": (-40, 0), "Y": (40, 0)},
    "nor3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0)},
    "buf_1": {"A": (-40, 0), "X": (40, 0)},
    "buf_2": {"A": (-40, 0), "X": (40, 0)},
    "dlygate4sd3_1": {"A": (-40, 0), "X": (40, 0)},
    "nand2_1": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nand2_2": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "nor2_1": {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)},
    "and2_1": {"A": (-60, -20), "B": (-60, 20), "X": (60, 0)},
    "nand3_1": {"A": (-60, -40), "B": (-60, 0), "C": (-60, 40), "Y": (60, 0)},
}

def main(design_path, out_path):
    spec = importlib.util.spec_from_file_location("design", design_path)
    d = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(d)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lab = [0]
    def label(x, y, net):
        lab[0] += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{lab[0]} lab={net}}}")
    # ports first, in order
    y = -400
    for i, (net, kind) in enumerate(d.PORTS):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        lines.append(f"C {{{sym}}} -3800 {y + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}")
    for text, x0, y0, size in d.NOTES:
        lines.append(f"T {{{text}}} {2 * x0} {y0} 0 0 {size} {size} {{}}")
    for title, x0, y0 in d.GROUP_TITLES:
        lines.append(f"T {{{title}}} {2 * x0} {y0} 0 0 0.35 0.35 {{}}")
    for dev in d.DEVICES:
        kind, name, x, y = dev["kind"], dev["name"], 2 * dev["x"], dev["y"]
        pins = dev["pins"]
        if kind in ("nmos", "pmos"):
            w, l, ng = dev["w"], dev["l"], dev["ng"]
            ad, as_, pd, ps = junction(w, ng)
            model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
            attrs = (f"name={name}\nl={fmt_w(l)}\nw={fmt_w(w)}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n"
                     f"ad={fmt_area(ad)} as={fmt_area(as_)} pd={fmt_len(pd)} ps={fmt_len(ps)}\n"
                     'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"\n')
            lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{{attrs}}}")
        elif kind == "cmim":
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={fmt_w(dev['w'])}\nl={fmt_w(dev['l'])}\nm=1\nspiceprefix=X}}")
        elif kind == "cpara":
            lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={dev['c']} spiceprefix=X}}")
        elif kind == "rppd":
            lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={fmt_w(dev['w'])}\nl={fmt_w(dev['l'])}\nmodel=rppd\nbody=VSS\nspiceprefix=X\nb=0\nm=1}}")
        else:
            lines.append(f"C {{sg13g2_stdcells/sg13g2_{kind}.sym}} {x} {y} 0 0 {{name={name} VDD=VDD VSS=VSS prefix=sg13g2_ }}")
        for pin, net in pins.items():
            dx, dy = PIN_OFF[kind][pin]
            label(x + dx, y + dy, net)
        if dev.get("why"):
            lines.append(f"T {{{dev['why']}}} {x + 60} {y - 50} 0 0 0.2 0.2 {{}}")
    with open(out_path, "w") as f:
        f.write("\n".join(lines) + "\n")

if __name__ == "__main__":
    here = __import__("pathlib").Path(__file__).parent
    main(here / "comparator_devices.py", here / "comparator.sch")
    print("wrote comparator.sch")
