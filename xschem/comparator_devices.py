"""Comparator device list."""
P = dict(
    w_in=24, l_in=0.26, ng_in=4,
    w_tail=48, l_tail=0.26, ng_tail=8,
    w_ref=2, l_ref=0.26,
    w_lp=2, l_lp=0.13, ng_lp=2,
    w_ln=2, l_ln=0.3, ng_ln=2,
    w_rst=4, w_tgn=1, w_tgp=2,
    w_u=0.28, l_u=0.14,
    r_l=160, r_w=0.5, cb=18, lp_bs=0,
    w_mi=8, l_mi=1.0, ng_mi=2, w_rp=1,
)
import os
P.update({k: type(P[k])(v) for k, v in (kv.split("=") for kv in os.environ.get("COMP_P", "").split(",") if kv)})

PORTS = [("INA", "in"), ("INB", "in"), ("STROBE", "in"), ("SWAP", "in"),
         ("TRIM0", "in"), ("TRIM1", "in"), ("TRIM2", "in"), ("TRIM3", "in"), ("TRIM4", "in"), ("TRIM5", "in"),
         ("EN", "in"), ("OUT", "out"), ("VDD", "io"), ("VSS", "io")]

DEVICES = []
NOTES = [
    ("comparator (written by comparator.py from comparator_devices.py, do not edit by hand)", -1800, -700, 0.6),
    ("The tail stays on through reset, so the input pair and its gate charge are settled when STROBE rises.", 0, -320, 0.25),
    ("ST and CR never overlap, so INA and INB are never joined through GA or GB.", -1500, 1650, 0.25),
    ("Both are off from STROBE rising until two buffers after it falls, so the kickback of the latch stays on GA and GB and returns there at reset.", -1500, 1700, 0.25),
    ("Codes 32 to 63 switch units onto DB and codes 0 to 31 onto DA, so the threshold rises with the code. Codes 31 and 32 both leave every unit off.", 0, 2050, 0.25),
]
GROUP_TITLES = []
def add(kind, name, x, y, pins, why="", **kw):
    DEVICES.append(dict(kind=kind, name=name, x=x, y=y, pins=pins, why=why, **kw))

def mos(kind, name, x, y, d, g, s, b, w, l, ng=1, why=""):
    add(kind, name, x, y, dict(D=d, G=g, S=s, B=b), why, w=w, l=l, ng=ng)

# preamplifier
GROUP_TITLES.append(("Preamplifier", 0, -150))
mos("pmos", "MT", 300, 0, "TAIL", "VB", "VDD", "VDD", P["w_tail"], P["l_tail"], P["ng_tail"], "W 48u: 24 times MB, 160 uA at tt")
mos("pmos", "M1", 0, 250, "DA", "GA", "TAIL", "TAIL", P["w_in"], P["l_in"], P["ng_in"], "W 24u L 0.26u: 1.3 mV offset sigma, half the gate area so a swap shares less")
mos("pmos", "M2", 600, 250, "DB", "GB", "TAIL", "TAIL", P["w_in"], P["l_in"], P["ng_in"], "W 24u L 0.26u: matched to M1")
mos("nmos", "MR1", 1100, 250, "DA", "RST", "VSS", "VSS", P["w_rst"], 0.13, 1, "W 4u: sinks the tail current in reset with 15 mV left")
mos("nmos", "MR2", 1500, 250, "DB", "RST", "VSS", "VSS", P["w_rst"], 0.13, 1, "W 4u: matched to MR1")

# latch
GROUP_TITLES.append(("Latch", 0, 500))
mos("pmos", "M3", 0, 650, "OA", "OB", "VDD", "VDD", P["w_lp"], P["l_lp"], P["ng_lp"], "W 2u: fast regeneration, 0.03 of its offset reaches the input")
mos("pmos", "M4", 600, 650, "OB", "OA", "VDD", "VDD", P["w_lp"], P["l_lp"], P["ng_lp"], "W 2u: matched to M3")
mos("nmos", "M5", 0, 900, "OA", "OB", "SA", "VSS", P["w_ln"], P["l_ln"], P["ng_ln"], "L 0.3u: 0.5 mV sigma at the input, 1.7 ns at ss_cold")
mos("nmos", "M6", 600, 900, "OB", "OA", "SB", "VSS", P["w_ln"], P["l_ln"], P["ng_ln"], "L 0.3u: matched to M5")
mos("nmos", "MIA", 0, 1150, "SA", "DA", "VSS", "VSS", P["w_mi"], P["l_mi"], P["ng_mi"], "W 8u L 1u: 1.9 mV sigma, divided by a preamplifier gain of 4.5")
mos("nmos", "MIB", 600, 1150, "SB", "DB", "VSS", "VSS", P["w_mi"], P["l_mi"], P["ng_mi"], "W 8u L 1u: matched to MIA")
for i, n in enumerate(["OA", "OB", "SA", "SB"]):
    mos("pmos", f"MRP{i+1}", 1100 + 400 * (i % 2), 650 + 250 * (i // 2), n, "EVAL", "VDD", "VDD", P["w_rp"], 0.13, 1,
        "W 1u: precharge well inside the reset phase" if i == 0 else "")

# offset trim: sign and magnitude, units on DB from code 32 up and on DA below it
GROUP_TITLES.append(("Offset trim", 0, 1400))
for bit in range(5):
    add("and2_1", f"x_tb{bit}", 400 * bit, 1450, dict(A="TRIM5", B=f"TRIM{bit}", X=f"TB{bit}"))
    add("nor2_1", f"x_ta{bit}", 400 * bit, 1900, dict(A="TRIM5", B=f"TRIM{bit}", Y=f"TA{bit}"),
        "DA takes 31 - code below code 32" if bit == 0 else "")
for bit in range(5):
    mos("nmos", f"MCB{bit}", 400 * bit, 1650, "DB", f"TB{bit}", "DB", "VSS", P["w_u"] * 2 ** bit, P["l_u"], 1,
        "W 0.28u L 0.14u: step no larger than the 5-bit trim's, with no fixed set loading DA" if bit == 0
        else "31 units a side: over 4 sigma of offset at ss_cold" if bit == 1 else "")
    mos("nmos", f"MCA{bit}", 400 * bit, 2100, "DA", f"TA{bit}", "DA", "VSS", P["w_u"] * 2 ** bit, P["l_u"], 1, "")

# tail bias
XB, YB = 2300, 0
GROUP_TITLES.append(("Tail bias", XB, YB - 150))
mos("pmos", "MB", XB, YB, "VB", "VB", "VDD", "VDD", P["w_ref"], P["l_ref"], 1, "W 2u: mirror reference, L as MT")
add("rppd", "RB", XB + 20, YB + 200, dict(P="VB", M="NB"), "L 160u: 82 kohm, 8 uA at tt", w=P["r_w"], l=P["r_l"])
mos("nmos", "MBS", XB, YB + 400, "NB", "EN", "VSS", "VSS", 2, 0.13, 1, "W 2u: 20 mV drop")
add("cmim", "CB", XB + 400, YB + 200, dict(P="VDD", M="VB"), "18u x 18u: VB steady against the tail kick", w=P["cb"], l=P["cb"])
mos("pmos", "MBU", XB + 400, YB + 450, "VB", "EN", "VDD", "VDD", 1, 0.13, 1, "W 1u: tail off while disabled")

# strobe and enable
XL, YL = -1500, 0
GROUP_TITLES.append(("Strobe and enable", XL, YL - 150))
add("buf_1", "x_sd", XL, YL - 100, dict(A="STROBE", X="SD"), "the inputs open before evaluation")
add("buf_1", "x_sr", XL + 300, YL - 100, dict(A="SD", X="SR"), "the inputs close after reset")
add("nor2_1", "x_isob", XL + 450, YL + 250, dict(A="STROBE", B="SR", Y="ISOB"))
add("inv_1", "x_iso", XL + 600, YL + 250, dict(A="ISOB", Y="ISO"))
add("nand2_2", "x_strobe", XL, YL + 50, dict(A="SD", B="EN", Y="RST"), "x2: drives both reset gates")
add("inv_2", "x_eval", XL + 300, YL + 50, dict(A="RST", Y="EVAL"), "x2: drives four precharge gates")
add("inv_1", "x_enb", XL + 300, YL + 250, dict(A="EN", Y="ENB"))

# input swap, break before make
XS, YS = -1500, 600
GROUP_TITLES.append(("Input swap", XS, YS - 150))
add("inv_1", "x_swapb", XS, YS, dict(A="SWAP", Y="SWAPB"))
add("nor3_1", "x_st", XS + 250, YS + 150, dict(A="SWAP", B="CRX", C="ISO", Y="ST"), "both paths open while ISO is high")
add("inv_1", "x_stb", XS + 500, YS + 150, dict(A="ST", Y="STB"))
add("inv_1", "x_stx", XS + 750, YS + 150, dict(A="STB", Y="STX"))
add("nor3_1", "x_cr", XS + 250, YS + 350, dict(A="SWAPB", B="STX", C="ISO", Y="CR"))
add("inv_1", "x_crb", XS + 500, YS + 350, dict(A="CR", Y="CRB"))
add("inv_1", "x_crx", XS + 750, YS + 350, dict(A="CRB", Y="CRX"))
for i, (a, g, en, enb) in enumerate([("INA", "GA", "ST", "STB"), ("INB", "GB", "ST", "STB"),
                                     ("INA", "GB", "CR", "CRB"), ("INB", "GA", "CR", "CRB")]):
    x = XS + 350 * i
    mos("nmos", f"MSN{i+1}", x, YS + 650, a, en, g, "VSS", P["w_tgn"], 0.13, 1,
        "W 1u and 2u: GA settles in 25 ns at 0.45 V and ss_cold" if i == 0 else "")
    mos("pmos", f"MSP{i+1}", x, YS + 900, a, enb, g, "VDD", P["w_tgp"], 0.13, 1, "")

# output latch
XO, YO = 2300, 900
GROUP_TITLES.append(("Output latch", XO, YO - 150))
add("inv_1", "x_oa", XO, YO, dict(A="OA", Y="XA"), "equal loads on OA and OB")
add("inv_1", "x_ob", XO, YO + 200, dict(A="OB", Y="XB"))
add("nor3_1", "x_set", XO + 300, YO + 50, dict(A="XA", B="QB", C="ENB", Y="OUT"))
add("nor2_1", "x_reset", XO + 300, YO + 300, dict(A="XB", B="OUT", Y="QB"))

# wire loads
XW, YW = 2300, 1600
GROUP_TITLES.append(("Estimated wire loads", XW, YW - 150))
for i, (n, c) in enumerate([("GA", "3f"), ("GB", "3f"), ("DA", "2f"), ("DB", "2f"), ("SA", "1f"), ("SB", "1f"),
                            ("OA", "1f"), ("OB", "1f"), ("TAIL", "3f")]):
    add("cpara", f"CW{i+1}", XW + 120 * i, YW, dict(P=n, M="VSS"), "", c=c)
