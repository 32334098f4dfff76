v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -560 0 0 0.5 0.5 {}
T {pMOS mirror L 0.5u: output resistance and matching at 71 uA} 0 -360 0 0 0.2 0.2 {}
T {MN1 2u, MN2 4 x 2u: beta multiplier with K 4, gm of MN1 set by R1} 0 -80 0 0 0.2 0.2 {}
T {R1 1.4 kohm: 71 uA in MN1 at tt, the density of M1 at 2.5 mA} 0 140 0 0 0.2 0.2 {}
T {C1 2 pF: holds VB while the feed short charges the DC block} 400 140 0 0 0.2 0.2 {}
T {start-up: MPW 0.5u/10u pulls ST up near 1 uA until MN1 conducts} 800 -80 0 0 0.2 0.2 {}
T {feed short: transmission gate near 1 kohm across the 30 kohm feed} 1200 -80 0 0 0.2 0.2 {}
T {VCAS: 10 kohm and 1 pF keep supply noise off the cascode gate} 1600 -80 0 0 0.2 0.2 {}
C {ipin.sym} -560 -440 0 0 {name=p1 lab=SHORT}
C {iopin.sym} -560 -410 0 0 {name=p2 lab=G}
C {opin.sym} -560 -380 0 0 {name=p3 lab=VB}
C {opin.sym} -560 -350 0 0 {name=p4 lab=VCAS}
C {iopin.sym} -560 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -560 -290 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.52e-12 as=2.72e-12 pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=PB}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.52e-12 as=2.72e-12 pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 220 -270 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 220 -330 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP3
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.52e-12 as=2.72e-12 pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 420 -270 0 0 {name=l9 lab=VB}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 420 -330 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 220 -30 0 0 {name=l13 lab=NB}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52e-12 as=2.12e-12 pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=PB}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 20 30 0 0 {name=l19 lab=RS}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1
w=1e-6
l=5.1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=RS}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=C1
model=cap_cmim
w=36e-6
l=37e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l27 lab=VB}
C {lab_pin.sym} 400 230 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MST
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 820 -30 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=ST}
C {lab_pin.sym} 820 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPW
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.7e-13 as=1.7e-13 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1020 -170 0 0 {name=l33 lab=ST}
C {lab_pin.sym} 980 -200 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 1020 -230 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1020 -200 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MSN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1020 -30 0 0 {name=l37 lab=ST}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1020 30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=VB}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=SHORT}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=G}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPS
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1420 30 0 0 {name=l45 lab=VB}
C {lab_pin.sym} 1380 0 0 0 {name=l46 lab=SHORTB}
C {lab_pin.sym} 1420 -30 0 0 {name=l47 lab=G}
C {lab_pin.sym} 1420 0 0 0 {name=l48 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 200 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1260 200 0 0 {name=l49 lab=SHORT}
C {lab_pin.sym} 1340 200 0 0 {name=l50 lab=SHORTB}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -30 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1600 30 0 0 {name=l52 lab=VCAS}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C2
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l53 lab=VCAS}
C {lab_pin.sym} 1700 30 0 0 {name=l54 lab=VSS}
