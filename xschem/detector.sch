v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector (written by detector.py, do not edit by hand)} -1400 -1300 0 0 0.5 0.5 {}
C {ipin.sym} -1400 -1200 0 0 {name=p1 lab=IN}
C {ipin.sym} -1400 -1160 0 0 {name=p2 lab=CODE0}
C {ipin.sym} -1400 -1120 0 0 {name=p3 lab=CODE1}
C {ipin.sym} -1400 -1080 0 0 {name=p4 lab=CODE2}
C {ipin.sym} -1400 -1040 0 0 {name=p5 lab=CODE3}
C {ipin.sym} -1400 -1000 0 0 {name=p6 lab=EN}
C {ipin.sym} -1400 -960 0 0 {name=p7 lab=QUIET}
C {opin.sym} -1400 -920 0 0 {name=p8 lab=DET}
C {iopin.sym} -1400 -880 0 0 {name=p9 lab=VDD}
C {iopin.sym} -1400 -840 0 0 {name=p10 lab=VSS}
T {Controls} -1000 -1300 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -900 -1200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -940 -1200 0 0 {name=l1 lab=EN}
C {lab_pin.sym} -860 -1200 0 0 {name=l2 lab=ENB}
T {bias off when EN is low} -960 -1160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -1200 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -640 -1200 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} -560 -1200 0 0 {name=l4 lab=ENI}
T {buffered EN} -660 -1160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -900 -1050 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -940 -1050 0 0 {name=l5 lab=QUIET}
C {lab_pin.sym} -860 -1050 0 0 {name=l6 lab=QB}
T {local QUIET} -960 -1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -1050 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -640 -1050 0 0 {name=l7 lab=QB}
C {lab_pin.sym} -560 -1050 0 0 {name=l8 lab=QI}
T {drives M9} -660 -1010 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -900 -900 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -940 -900 0 0 {name=l9 lab=CODE0}
C {lab_pin.sym} -860 -900 0 0 {name=l10 lab=CB0}
T {inv_1: sized with its 1 units, so every gate sees the same RF ground} -960 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -900 -750 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -940 -750 0 0 {name=l11 lab=CODE1}
C {lab_pin.sym} -860 -750 0 0 {name=l12 lab=CB1}
T {inv_2: sized with its 2 units, so every gate sees the same RF ground} -960 -710 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -900 -600 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -940 -600 0 0 {name=l13 lab=CODE2}
C {lab_pin.sym} -860 -600 0 0 {name=l14 lab=CB2}
T {inv_4: sized with its 4 units, so every gate sees the same RF ground} -960 -560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} -900 -450 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -940 -450 0 0 {name=l15 lab=CODE3}
C {lab_pin.sym} -860 -450 0 0 {name=l16 lab=CB3}
T {inv_8: sized with its 8 units, so every gate sees the same RF ground} -960 -410 0 0 0.2 0.2 {}
T {Bias} 0 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1200 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -1170 0 0 {name=l17 lab=VP}
C {lab_pin.sym} 20 -1230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} -20 -1200 0 0 {name=l19 lab=VP}
C {lab_pin.sym} 20 -1200 0 0 {name=l20 lab=VDD}
T {W 2u L 1u: 4 uA reference, long for matching} -60 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -1200 0 0 {name=M2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 370 -1170 0 0 {name=l21 lab=VB}
C {lab_pin.sym} 370 -1230 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 330 -1200 0 0 {name=l23 lab=VP}
C {lab_pin.sym} 370 -1200 0 0 {name=l24 lab=VDD}
T {copies M1: 4 uA into the replica} 290 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -1200 0 0 {name=M11
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 720 -1170 0 0 {name=l25 lab=VN}
C {lab_pin.sym} 720 -1230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 680 -1200 0 0 {name=l27 lab=VP}
C {lab_pin.sym} 720 -1200 0 0 {name=l28 lab=VDD}
T {copies M1 for the sink} 640 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -1200 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1070 -1170 0 0 {name=l29 lab=VP}
C {lab_pin.sym} 1070 -1230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1030 -1200 0 0 {name=l31 lab=ENI}
C {lab_pin.sym} 1070 -1200 0 0 {name=l32 lab=VDD}
T {W 0.5u: mirrors off only} 990 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -1200 0 0 {name=R1
w=0.5e-6
l=144e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -1230 0 0 {name=l33 lab=VP}
C {lab_pin.sym} 1400 -1170 0 0 {name=l34 lab=NR}
T {2 x 144u: 148 kohm for 4 uA} 1340 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 -1200 0 0 {name=R2
w=0.5e-6
l=144e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1650 -1230 0 0 {name=l35 lab=NR}
C {lab_pin.sym} 1650 -1170 0 0 {name=l36 lab=NE}
T {second half of the reference} 1590 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -1200 0 0 {name=M4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1920 -1230 0 0 {name=l37 lab=NE}
C {lab_pin.sym} 1920 -1170 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1880 -1200 0 0 {name=l39 lab=ENI}
C {lab_pin.sym} 1920 -1200 0 0 {name=l40 lab=VSS}
T {W 1u: cuts the reference} 1840 -1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=M5
l=0.13u
w=7u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.33e-12 as=1.855e-12 pd=8.52u ps=12.62u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -930 0 0 {name=l41 lab=VB}
C {lab_pin.sym} 20 -870 0 0 {name=l42 lab=VM}
C {lab_pin.sym} -20 -900 0 0 {name=l43 lab=VB}
C {lab_pin.sym} 20 -900 0 0 {name=l44 lab=VSS}
T {W 7u at 4 uA: M20 density, DET quiet at VM} -60 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 -900 0 0 {name=R9
w=0.5e-6
l=48.38e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 350 -930 0 0 {name=l45 lab=VM}
C {lab_pin.sym} 350 -870 0 0 {name=l46 lab=VSS}
T {25 kohm: quiet level near 0.1 V, low for the hold switches} 290 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -900 0 0 {name=M12
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52e-12 as=2.12e-12 pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 720 -930 0 0 {name=l47 lab=VN}
C {lab_pin.sym} 720 -870 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 680 -900 0 0 {name=l49 lab=VN}
C {lab_pin.sym} 720 -900 0 0 {name=l50 lab=VSS}
T {W 8u L 1u: sink reference kept off VB} 640 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -900 0 0 {name=C9
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1050 -930 0 0 {name=l51 lab=VN}
C {lab_pin.sym} 1050 -870 0 0 {name=l52 lab=VSS}
T {0.29 pF: quiet sink gate} 990 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -900 0 0 {name=C10
model=cap_cmim
w=14.14e-6
l=14.14e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 -930 0 0 {name=l53 lab=VB}
C {lab_pin.sym} 1300 -870 0 0 {name=l54 lab=VSS}
T {0.3 pF: keeps the tone off M5} 1240 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -900 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1570 -930 0 0 {name=l55 lab=VB}
C {lab_pin.sym} 1570 -870 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1530 -900 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 1570 -900 0 0 {name=l58 lab=VSS}
T {W 0.5u: gate bias off} 1490 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -900 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1870 -930 0 0 {name=l59 lab=VM}
C {lab_pin.sym} 1870 -870 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1830 -900 0 0 {name=l61 lab=ENB}
C {lab_pin.sym} 1870 -900 0 0 {name=l62 lab=VSS}
T {W 0.5u: stack off} 1790 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -900 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2170 -930 0 0 {name=l63 lab=VN}
C {lab_pin.sym} 2170 -870 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 2130 -900 0 0 {name=l65 lab=ENB}
C {lab_pin.sym} 2170 -900 0 0 {name=l66 lab=VSS}
T {W 0.5u: sink off} 2090 -850 0 0 0.2 0.2 {}
T {Gate bias and quiet short} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R3
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -630 0 0 {name=l67 lab=VB}
C {lab_pin.sym} 0 -570 0 0 {name=l68 lab=G}
T {5 kohm: gate recovers from bank kicks fast} -60 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=C1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -630 0 0 {name=l69 lab=G}
C {lab_pin.sym} 300 -570 0 0 {name=l70 lab=Y}
T {1 pF: AC ground for the quiet short} 240 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=M9
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 -630 0 0 {name=l71 lab=Y}
C {lab_pin.sym} 620 -570 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 580 -600 0 0 {name=l73 lab=QI}
C {lab_pin.sym} 620 -600 0 0 {name=l74 lab=VSS}
T {W 6u: 70 ohm, tone at G drops to 30%} 540 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -600 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -630 0 0 {name=l75 lab=Y}
C {lab_pin.sym} 900 -570 0 0 {name=l76 lab=VSS}
T {bottom plate of C1} 840 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -600 0 0 {name=R8
w=0.5e-6
l=19.19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -630 0 0 {name=l77 lab=Y}
C {lab_pin.sym} 1500 -570 0 0 {name=l78 lab=VSS}
T {10 kohm: Y at 0 V, no kick when M9 closes; Y rectifies the tone on its junction, so it must recover within 10 ns} 1440 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -600 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 0 {name=l79 lab=G}
C {lab_pin.sym} 1100 -570 0 0 {name=l80 lab=VSS}
T {gate net} 1040 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -600 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 0 {name=l81 lab=IN}
C {lab_pin.sym} 1300 -570 0 0 {name=l82 lab=VSS}
T {input route} 1240 -550 0 0 0.2 0.2 {}
T {Input divider: code switches series units, gain near the square root of the code capacitance} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C11
model=cap_cmim
w=2.58e-6
l=2.58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -330 0 0 {name=l83 lab=G}
C {lab_pin.sym} 0 -270 0 0 {name=l84 lab=VSS}
T {10 fF: shunt with the gate, sets the law} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M30
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -120 0 0 {name=l85 lab=XF}
C {lab_pin.sym} 20 -180 0 0 {name=l86 lab=IN}
C {lab_pin.sym} -20 -150 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 20 -150 0 0 {name=l88 lab=VDD}
T {W 2u: 1 kohm, a seventh of the unit} -60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C40
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 70 0 0 {name=l89 lab=XF}
C {lab_pin.sym} 0 130 0 0 {name=l90 lab=G}
T {fixed unit, all units matched} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M31
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 320 -120 0 0 {name=l91 lab=XF}
C {lab_pin.sym} 320 -180 0 0 {name=l92 lab=IN}
C {lab_pin.sym} 280 -150 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 320 -150 0 0 {name=l94 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C41
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 70 0 0 {name=l95 lab=XF}
C {lab_pin.sym} 300 130 0 0 {name=l96 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=M32
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 -120 0 0 {name=l97 lab=XF}
C {lab_pin.sym} 620 -180 0 0 {name=l98 lab=IN}
C {lab_pin.sym} 580 -150 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 620 -150 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C42
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 70 0 0 {name=l101 lab=XF}
C {lab_pin.sym} 600 130 0 0 {name=l102 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=M33
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 920 -120 0 0 {name=l103 lab=XF}
C {lab_pin.sym} 920 -180 0 0 {name=l104 lab=IN}
C {lab_pin.sym} 880 -150 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 920 -150 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=C43
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 70 0 0 {name=l107 lab=XF}
C {lab_pin.sym} 900 130 0 0 {name=l108 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=M34
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 -120 0 0 {name=l109 lab=XF}
C {lab_pin.sym} 1220 -180 0 0 {name=l110 lab=IN}
C {lab_pin.sym} 1180 -150 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 -150 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C44
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 70 0 0 {name=l113 lab=XF}
C {lab_pin.sym} 1200 130 0 0 {name=l114 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=M35
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1520 -120 0 0 {name=l115 lab=X0}
C {lab_pin.sym} 1520 -180 0 0 {name=l116 lab=IN}
C {lab_pin.sym} 1480 -150 0 0 {name=l117 lab=CB0}
C {lab_pin.sym} 1520 -150 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=C45
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 70 0 0 {name=l119 lab=X0}
C {lab_pin.sym} 1500 130 0 0 {name=l120 lab=G}
T {bit 0 unit, all units matched} 1440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=M36
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1820 -120 0 0 {name=l121 lab=X1}
C {lab_pin.sym} 1820 -180 0 0 {name=l122 lab=IN}
C {lab_pin.sym} 1780 -150 0 0 {name=l123 lab=CB1}
C {lab_pin.sym} 1820 -150 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=C46
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 70 0 0 {name=l125 lab=X1}
C {lab_pin.sym} 1800 130 0 0 {name=l126 lab=G}
T {bit 1 unit, all units matched} 1740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -150 0 0 {name=M37
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2120 -120 0 0 {name=l127 lab=X1}
C {lab_pin.sym} 2120 -180 0 0 {name=l128 lab=IN}
C {lab_pin.sym} 2080 -150 0 0 {name=l129 lab=CB1}
C {lab_pin.sym} 2120 -150 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2100 100 0 0 {name=C47
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2100 70 0 0 {name=l131 lab=X1}
C {lab_pin.sym} 2100 130 0 0 {name=l132 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -150 0 0 {name=M38
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2420 -120 0 0 {name=l133 lab=X2}
C {lab_pin.sym} 2420 -180 0 0 {name=l134 lab=IN}
C {lab_pin.sym} 2380 -150 0 0 {name=l135 lab=CB2}
C {lab_pin.sym} 2420 -150 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2400 100 0 0 {name=C48
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2400 70 0 0 {name=l137 lab=X2}
C {lab_pin.sym} 2400 130 0 0 {name=l138 lab=G}
T {bit 2 unit, all units matched} 2340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -150 0 0 {name=M39
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2720 -120 0 0 {name=l139 lab=X2}
C {lab_pin.sym} 2720 -180 0 0 {name=l140 lab=IN}
C {lab_pin.sym} 2680 -150 0 0 {name=l141 lab=CB2}
C {lab_pin.sym} 2720 -150 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2700 100 0 0 {name=C49
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2700 70 0 0 {name=l143 lab=X2}
C {lab_pin.sym} 2700 130 0 0 {name=l144 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -150 0 0 {name=M40
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3020 -120 0 0 {name=l145 lab=X2}
C {lab_pin.sym} 3020 -180 0 0 {name=l146 lab=IN}
C {lab_pin.sym} 2980 -150 0 0 {name=l147 lab=CB2}
C {lab_pin.sym} 3020 -150 0 0 {name=l148 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3000 100 0 0 {name=C50
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3000 70 0 0 {name=l149 lab=X2}
C {lab_pin.sym} 3000 130 0 0 {name=l150 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -150 0 0 {name=M41
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3320 -120 0 0 {name=l151 lab=X2}
C {lab_pin.sym} 3320 -180 0 0 {name=l152 lab=IN}
C {lab_pin.sym} 3280 -150 0 0 {name=l153 lab=CB2}
C {lab_pin.sym} 3320 -150 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3300 100 0 0 {name=C51
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3300 70 0 0 {name=l155 lab=X2}
C {lab_pin.sym} 3300 130 0 0 {name=l156 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -150 0 0 {name=M42
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3620 -120 0 0 {name=l157 lab=X3}
C {lab_pin.sym} 3620 -180 0 0 {name=l158 lab=IN}
C {lab_pin.sym} 3580 -150 0 0 {name=l159 lab=CB3}
C {lab_pin.sym} 3620 -150 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3600 100 0 0 {name=C52
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3600 70 0 0 {name=l161 lab=X3}
C {lab_pin.sym} 3600 130 0 0 {name=l162 lab=G}
T {bit 3 unit, all units matched} 3540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -150 0 0 {name=M43
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3920 -120 0 0 {name=l163 lab=X3}
C {lab_pin.sym} 3920 -180 0 0 {name=l164 lab=IN}
C {lab_pin.sym} 3880 -150 0 0 {name=l165 lab=CB3}
C {lab_pin.sym} 3920 -150 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3900 100 0 0 {name=C53
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3900 70 0 0 {name=l167 lab=X3}
C {lab_pin.sym} 3900 130 0 0 {name=l168 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -150 0 0 {name=M44
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 4220 -120 0 0 {name=l169 lab=X3}
C {lab_pin.sym} 4220 -180 0 0 {name=l170 lab=IN}
C {lab_pin.sym} 4180 -150 0 0 {name=l171 lab=CB3}
C {lab_pin.sym} 4220 -150 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 4200 100 0 0 {name=C54
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4200 70 0 0 {name=l173 lab=X3}
C {lab_pin.sym} 4200 130 0 0 {name=l174 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -150 0 0 {name=M45
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 4520 -120 0 0 {name=l175 lab=X3}
C {lab_pin.sym} 4520 -180 0 0 {name=l176 lab=IN}
C {lab_pin.sym} 4480 -150 0 0 {name=l177 lab=CB3}
C {lab_pin.sym} 4520 -150 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 4500 100 0 0 {name=C55
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4500 70 0 0 {name=l179 lab=X3}
C {lab_pin.sym} 4500 130 0 0 {name=l180 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -150 0 0 {name=M46
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 4820 -120 0 0 {name=l181 lab=X3}
C {lab_pin.sym} 4820 -180 0 0 {name=l182 lab=IN}
C {lab_pin.sym} 4780 -150 0 0 {name=l183 lab=CB3}
C {lab_pin.sym} 4820 -150 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 4800 100 0 0 {name=C56
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4800 70 0 0 {name=l185 lab=X3}
C {lab_pin.sym} 4800 130 0 0 {name=l186 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -150 0 0 {name=M47
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 5120 -120 0 0 {name=l187 lab=X3}
C {lab_pin.sym} 5120 -180 0 0 {name=l188 lab=IN}
C {lab_pin.sym} 5080 -150 0 0 {name=l189 lab=CB3}
C {lab_pin.sym} 5120 -150 0 0 {name=l190 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 5100 100 0 0 {name=C57
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 5100 70 0 0 {name=l191 lab=X3}
C {lab_pin.sym} 5100 130 0 0 {name=l192 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -150 0 0 {name=M48
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 5420 -120 0 0 {name=l193 lab=X3}
C {lab_pin.sym} 5420 -180 0 0 {name=l194 lab=IN}
C {lab_pin.sym} 5380 -150 0 0 {name=l195 lab=CB3}
C {lab_pin.sym} 5420 -150 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 5400 100 0 0 {name=C58
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 5400 70 0 0 {name=l197 lab=X3}
C {lab_pin.sym} 5400 130 0 0 {name=l198 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -150 0 0 {name=M49
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 5720 -120 0 0 {name=l199 lab=X3}
C {lab_pin.sym} 5720 -180 0 0 {name=l200 lab=IN}
C {lab_pin.sym} 5680 -150 0 0 {name=l201 lab=CB3}
C {lab_pin.sym} 5720 -150 0 0 {name=l202 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 5700 100 0 0 {name=C59
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 5700 70 0 0 {name=l203 lab=X3}
C {lab_pin.sym} 5700 130 0 0 {name=l204 lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M60
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.051e-12 as=0.051e-12 pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 330 0 0 {name=l205 lab=X0}
C {lab_pin.sym} 20 270 0 0 {name=l206 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l208 lab=VDD}
T {W 0.15u L 1u per unit: keeps off units at VDD, its capacitance in step with the units} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M61
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 320 330 0 0 {name=l209 lab=X1}
C {lab_pin.sym} 320 270 0 0 {name=l210 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M62
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 330 0 0 {name=l213 lab=X2}
C {lab_pin.sym} 620 270 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M63
l=1u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 920 330 0 0 {name=l217 lab=X3}
C {lab_pin.sym} 920 270 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l220 lab=VDD}
T {Rectifier and ripple filter} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=M20
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.04e-12 as=3.64e-12 pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 520 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 20 580 0 0 {name=l222 lab=S1}
C {lab_pin.sym} -20 550 0 0 {name=l223 lab=G}
C {lab_pin.sym} 20 550 0 0 {name=l224 lab=VSS}
T {W 16u: weak inversion at 9 uA, a peak rectifier} -60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 550 0 0 {name=M21
l=1u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.72e-12 as=3.72e-12 pd=23.72u ps=23.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 370 520 0 0 {name=l225 lab=S1}
C {lab_pin.sym} 370 580 0 0 {name=l226 lab=VSS}
C {lab_pin.sym} 330 550 0 0 {name=l227 lab=VN}
C {lab_pin.sym} 370 550 0 0 {name=l228 lab=VSS}
T {2.25x M12: 9 uA, near cut-off yet settles the hold in 75 ns} 290 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 550 0 0 {name=C2
model=cap_cmim
w=16.33e-6
l=16.33e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 520 0 0 {name=l229 lab=S1}
C {lab_pin.sym} 700 580 0 0 {name=l230 lab=VSS}
T {0.4 pF: peak hold, first pole} 640 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 950 550 0 0 {name=R6
w=0.5e-6
l=3.62e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 950 520 0 0 {name=l231 lab=S1}
C {lab_pin.sym} 950 580 0 0 {name=l232 lab=N2}
T {2 kohm: ripple pole 0.8 ns} 890 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 550 0 0 {name=C3
model=cap_cmim
w=16.33e-6
l=16.33e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 520 0 0 {name=l233 lab=N2}
C {lab_pin.sym} 1200 580 0 0 {name=l234 lab=VSS}
T {0.4 pF: ripple pole} 1140 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1450 550 0 0 {name=R7
w=0.5e-6
l=5.57e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1450 520 0 0 {name=l235 lab=N2}
C {lab_pin.sym} 1450 580 0 0 {name=l236 lab=DET}
T {3 kohm: pole with C4 and the hold cap} 1390 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 550 0 0 {name=C4
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1700 520 0 0 {name=l237 lab=DET}
C {lab_pin.sym} 1700 580 0 0 {name=l238 lab=VSS}
T {0.2 pF: pole when no branch tracks} 1640 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 550 0 0 {name=M22
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1970 520 0 0 {name=l239 lab=DET}
C {lab_pin.sym} 1970 580 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} 1930 550 0 0 {name=l241 lab=ENB}
C {lab_pin.sym} 1970 550 0 0 {name=l242 lab=VSS}
T {W 0.5u: DET at 0 V when off} 1890 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2250 550 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2250 520 0 0 {name=l243 lab=DET}
C {lab_pin.sym} 2250 580 0 0 {name=l244 lab=VSS}
T {route to the hold} 2190 600 0 0 0.2 0.2 {}
