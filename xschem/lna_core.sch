v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core} -400 -560 0 0 0.5 0.5 {}
T {W 70u, 35 fingers of 2u: gm near 25 mS at 2.5 mA, Cgs+2Cgd near 110 fF} 60 -60 0 0 0.2 0.2 {}
T {W 70u: same as M1, so its source node stays low-ohmic} 60 -260 0 0 0.2 0.2 {}
T {4 pF: 16 ohm at 2.44 GHz, a small part of the input reactance} -380 -120 0 0 0.2 0.2 {}
T {30 kohm: feed noise far below the 50 ohm source (at least 27 kohm)} -380 80 0 0 0.2 0.2 {}
T {0.79 pF: tunes Ld of the load to 2.44 GHz} 300 -330 0 0 0.2 0.2 {}
T {MN3 2u: replica of one M1 finger, so M1 carries 35 times its current} 160 60 0 0 0.2 0.2 {}
C {ipin.sym} -560 -440 0 0 {name=p1 lab=IN}
C {iopin.sym} -560 -410 0 0 {name=p2 lab=G}
C {iopin.sym} -560 -380 0 0 {name=p3 lab=S}
C {opin.sym} -560 -350 0 0 {name=p4 lab=OUT}
C {ipin.sym} -560 -320 0 0 {name=p5 lab=VB}
C {ipin.sym} -560 -290 0 0 {name=p6 lab=VCAS}
C {iopin.sym} -560 -260 0 0 {name=p7 lab=VDD}
C {iopin.sym} -560 -230 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=70u
ng=35
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.36e-11 as=1.36e-11 pd=85.6u ps=85.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2
l=0.13u
w=70u
ng=35
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.36e-11 as=1.36e-11 pd=85.6u ps=85.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=VCAS}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=D1}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -100 0 0 {name=C1
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -200 -130 0 0 {name=l9 lab=IN}
C {lab_pin.sym} -200 -70 0 0 {name=l10 lab=G}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=R1
w=0.5e-6
l=58e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -200 70 0 0 {name=l11 lab=VB}
C {lab_pin.sym} -200 130 0 0 {name=l12 lab=G}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C2
model=cap_cmim
w=23e-6
l=23e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l13 lab=OUT}
C {lab_pin.sym} 200 -270 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MN3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 180 -30 0 0 {name=l23 lab=VB}
C {lab_pin.sym} 140 0 0 0 {name=l24 lab=VB}
C {lab_pin.sym} 180 30 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=VSS}
