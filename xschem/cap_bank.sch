v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank (written by cap_bank.py, do not edit by hand)} -400 -560 0 0 0.5 0.5 {}
T {unit MIM 3.9u x 3.9u (22.8 fF): effective step near 17.5 fF drawn, once the off branch and its wiring are taken off} -400 -500 0 0 0.2 0.2 {}
T {switch W 6u: Q near 25 on, off node near 3.5 fF, so the off branch keeps a fifth of its MIM} -400 -470 0 0 0.2 0.2 {}
T {no keeper: every unit is on at start-up (logic), so each off node starts at the DC potential of S} -400 -440 0 0 0.2 0.2 {}
T {tail switch (W 0.3u) beside each switch opens about 0.3 ns later through a kit delay cell, so X stays on S while the big switch opens} -400 -410 0 0 0.2 0.2 {}
T {only the tail's own charge is left on X (about 9 mV at ss_cold against 70 to 100 mV without it); drivers scale with the units driven} -400 -380 0 0 0.2 0.2 {}
T {no wire loads here: the drawn layout (layout/cap_bank.tcl) carries them} -400 -350 0 0 0.2 0.2 {}
C {ipin.sym} -560 -400 0 0 {name=p1 lab=G}
C {iopin.sym} -560 -370 0 0 {name=p2 lab=S}
C {ipin.sym} -560 -340 0 0 {name=p3 lab=CODE0}
C {ipin.sym} -560 -310 0 0 {name=p4 lab=CODE1}
C {ipin.sym} -560 -280 0 0 {name=p5 lab=CODE2}
C {ipin.sym} -560 -250 0 0 {name=p6 lab=CODE3}
C {iopin.sym} -560 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -560 -190 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=G}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 220 170 0 0 {name=l3 lab=X1}
C {lab_pin.sym} 180 200 0 0 {name=l4 lab=ON0}
C {lab_pin.sym} 220 230 0 0 {name=l5 lab=S}
C {lab_pin.sym} 220 200 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MT1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 220 370 0 0 {name=l9 lab=X1}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=TAIL0}
C {lab_pin.sym} 220 430 0 0 {name=l11 lab=S}
C {lab_pin.sym} 220 400 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=G}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M2
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 420 170 0 0 {name=l15 lab=X2}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=ON1}
C {lab_pin.sym} 420 230 0 0 {name=l17 lab=S}
C {lab_pin.sym} 420 200 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MT2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=X2}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=TAIL1}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=S}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l25 lab=G}
C {lab_pin.sym} 600 30 0 0 {name=l26 lab=X3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M3
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 170 0 0 {name=l27 lab=X3}
C {lab_pin.sym} 580 200 0 0 {name=l28 lab=ON1}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=S}
C {lab_pin.sym} 620 200 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MT3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 370 0 0 {name=l33 lab=X3}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=TAIL1}
C {lab_pin.sym} 620 430 0 0 {name=l35 lab=S}
C {lab_pin.sym} 620 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C4
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l37 lab=G}
C {lab_pin.sym} 800 30 0 0 {name=l38 lab=X4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M4
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 820 170 0 0 {name=l39 lab=X4}
C {lab_pin.sym} 780 200 0 0 {name=l40 lab=ON2}
C {lab_pin.sym} 820 230 0 0 {name=l41 lab=S}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MT4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 820 370 0 0 {name=l45 lab=X4}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=TAIL2}
C {lab_pin.sym} 820 430 0 0 {name=l47 lab=S}
C {lab_pin.sym} 820 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C5
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l49 lab=G}
C {lab_pin.sym} 1000 30 0 0 {name=l50 lab=X5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M5
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1020 170 0 0 {name=l51 lab=X5}
C {lab_pin.sym} 980 200 0 0 {name=l52 lab=ON2}
C {lab_pin.sym} 1020 230 0 0 {name=l53 lab=S}
C {lab_pin.sym} 1020 200 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MT5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1020 370 0 0 {name=l57 lab=X5}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=TAIL2}
C {lab_pin.sym} 1020 430 0 0 {name=l59 lab=S}
C {lab_pin.sym} 1020 400 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C6
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l61 lab=G}
C {lab_pin.sym} 1200 30 0 0 {name=l62 lab=X6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M6
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 170 0 0 {name=l63 lab=X6}
C {lab_pin.sym} 1180 200 0 0 {name=l64 lab=ON2}
C {lab_pin.sym} 1220 230 0 0 {name=l65 lab=S}
C {lab_pin.sym} 1220 200 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MT6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 370 0 0 {name=l69 lab=X6}
C {lab_pin.sym} 1180 400 0 0 {name=l70 lab=TAIL2}
C {lab_pin.sym} 1220 430 0 0 {name=l71 lab=S}
C {lab_pin.sym} 1220 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C7
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l73 lab=G}
C {lab_pin.sym} 1400 30 0 0 {name=l74 lab=X7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M7
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1420 170 0 0 {name=l75 lab=X7}
C {lab_pin.sym} 1380 200 0 0 {name=l76 lab=ON2}
C {lab_pin.sym} 1420 230 0 0 {name=l77 lab=S}
C {lab_pin.sym} 1420 200 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MT7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1420 370 0 0 {name=l81 lab=X7}
C {lab_pin.sym} 1380 400 0 0 {name=l82 lab=TAIL2}
C {lab_pin.sym} 1420 430 0 0 {name=l83 lab=S}
C {lab_pin.sym} 1420 400 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C8
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l85 lab=G}
C {lab_pin.sym} 1600 30 0 0 {name=l86 lab=X8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M8
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1620 170 0 0 {name=l87 lab=X8}
C {lab_pin.sym} 1580 200 0 0 {name=l88 lab=ON3}
C {lab_pin.sym} 1620 230 0 0 {name=l89 lab=S}
C {lab_pin.sym} 1620 200 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MT8
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1620 370 0 0 {name=l93 lab=X8}
C {lab_pin.sym} 1580 400 0 0 {name=l94 lab=TAIL3}
C {lab_pin.sym} 1620 430 0 0 {name=l95 lab=S}
C {lab_pin.sym} 1620 400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C9
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l97 lab=G}
C {lab_pin.sym} 1800 30 0 0 {name=l98 lab=X9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M9
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1820 170 0 0 {name=l99 lab=X9}
C {lab_pin.sym} 1780 200 0 0 {name=l100 lab=ON3}
C {lab_pin.sym} 1820 230 0 0 {name=l101 lab=S}
C {lab_pin.sym} 1820 200 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MT9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1820 370 0 0 {name=l105 lab=X9}
C {lab_pin.sym} 1780 400 0 0 {name=l106 lab=TAIL3}
C {lab_pin.sym} 1820 430 0 0 {name=l107 lab=S}
C {lab_pin.sym} 1820 400 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C10
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l109 lab=G}
C {lab_pin.sym} 2000 30 0 0 {name=l110 lab=X10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M10
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2020 170 0 0 {name=l111 lab=X10}
C {lab_pin.sym} 1980 200 0 0 {name=l112 lab=ON3}
C {lab_pin.sym} 2020 230 0 0 {name=l113 lab=S}
C {lab_pin.sym} 2020 200 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MT10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2020 370 0 0 {name=l117 lab=X10}
C {lab_pin.sym} 1980 400 0 0 {name=l118 lab=TAIL3}
C {lab_pin.sym} 2020 430 0 0 {name=l119 lab=S}
C {lab_pin.sym} 2020 400 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=C11
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l121 lab=G}
C {lab_pin.sym} 2200 30 0 0 {name=l122 lab=X11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M11
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2220 170 0 0 {name=l123 lab=X11}
C {lab_pin.sym} 2180 200 0 0 {name=l124 lab=ON3}
C {lab_pin.sym} 2220 230 0 0 {name=l125 lab=S}
C {lab_pin.sym} 2220 200 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MT11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2220 370 0 0 {name=l129 lab=X11}
C {lab_pin.sym} 2180 400 0 0 {name=l130 lab=TAIL3}
C {lab_pin.sym} 2220 430 0 0 {name=l131 lab=S}
C {lab_pin.sym} 2220 400 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C12
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l133 lab=G}
C {lab_pin.sym} 2400 30 0 0 {name=l134 lab=X12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M12
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2420 170 0 0 {name=l135 lab=X12}
C {lab_pin.sym} 2380 200 0 0 {name=l136 lab=ON3}
C {lab_pin.sym} 2420 230 0 0 {name=l137 lab=S}
C {lab_pin.sym} 2420 200 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MT12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2420 370 0 0 {name=l141 lab=X12}
C {lab_pin.sym} 2380 400 0 0 {name=l142 lab=TAIL3}
C {lab_pin.sym} 2420 430 0 0 {name=l143 lab=S}
C {lab_pin.sym} 2420 400 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=C13
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 0 {name=l145 lab=G}
C {lab_pin.sym} 2600 30 0 0 {name=l146 lab=X13}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=M13
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2620 170 0 0 {name=l147 lab=X13}
C {lab_pin.sym} 2580 200 0 0 {name=l148 lab=ON3}
C {lab_pin.sym} 2620 230 0 0 {name=l149 lab=S}
C {lab_pin.sym} 2620 200 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MT13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2620 370 0 0 {name=l153 lab=X13}
C {lab_pin.sym} 2580 400 0 0 {name=l154 lab=TAIL3}
C {lab_pin.sym} 2620 430 0 0 {name=l155 lab=S}
C {lab_pin.sym} 2620 400 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C14
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l157 lab=G}
C {lab_pin.sym} 2800 30 0 0 {name=l158 lab=X14}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=M14
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2820 170 0 0 {name=l159 lab=X14}
C {lab_pin.sym} 2780 200 0 0 {name=l160 lab=ON3}
C {lab_pin.sym} 2820 230 0 0 {name=l161 lab=S}
C {lab_pin.sym} 2820 200 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MT14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2820 370 0 0 {name=l165 lab=X14}
C {lab_pin.sym} 2780 400 0 0 {name=l166 lab=TAIL3}
C {lab_pin.sym} 2820 430 0 0 {name=l167 lab=S}
C {lab_pin.sym} 2820 400 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C15
model=cap_cmim
w=3.9e-6
l=3.9e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l169 lab=G}
C {lab_pin.sym} 3000 30 0 0 {name=l170 lab=X15}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=M15
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3020 170 0 0 {name=l171 lab=X15}
C {lab_pin.sym} 2980 200 0 0 {name=l172 lab=ON3}
C {lab_pin.sym} 3020 230 0 0 {name=l173 lab=S}
C {lab_pin.sym} 3020 200 0 0 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 400 0 0 {name=MT15
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3020 370 0 0 {name=l177 lab=X15}
C {lab_pin.sym} 2980 400 0 0 {name=l178 lab=TAIL3}
C {lab_pin.sym} 3020 430 0 0 {name=l179 lab=S}
C {lab_pin.sym} 3020 400 0 0 {name=l180 lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -200 400 0 0 {name=x0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 400 0 0 {name=l181 lab=CODE0}
C {lab_pin.sym} -160 400 0 0 {name=l182 lab=ON0}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -200 440 0 0 {name=xd0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 440 0 0 {name=l183 lab=ON0}
C {lab_pin.sym} -160 440 0 0 {name=l184 lab=TAIL0}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -200 480 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 480 0 0 {name=l185 lab=CODE1}
C {lab_pin.sym} -160 480 0 0 {name=l186 lab=ON1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -200 520 0 0 {name=xd1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 520 0 0 {name=l187 lab=ON1}
C {lab_pin.sym} -160 520 0 0 {name=l188 lab=TAIL1}
C {sg13g2_stdcells/sg13g2_buf_4.sym} -200 560 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 560 0 0 {name=l189 lab=CODE2}
C {lab_pin.sym} -160 560 0 0 {name=l190 lab=ON2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -200 600 0 0 {name=xd2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 600 0 0 {name=l191 lab=ON2}
C {lab_pin.sym} -160 600 0 0 {name=l192 lab=TAIL2}
C {sg13g2_stdcells/sg13g2_buf_8.sym} -200 640 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 640 0 0 {name=l193 lab=CODE3}
C {lab_pin.sym} -160 640 0 0 {name=l194 lab=ON3}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -200 680 0 0 {name=xd3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -240 680 0 0 {name=l195 lab=ON3}
C {lab_pin.sym} -160 680 0 0 {name=l196 lab=TAIL3}
