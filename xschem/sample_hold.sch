v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_hold} -300 -720 0 0 0.6 0.6 {}
T {Two matched branches. Each tracks DET through a complementary switch and holds it on 1 pF;
a dummy pair of half size takes back the switch charge, so the pedestals of HA and HB are common-mode.} -300 -640 0 0 0.25 0.25 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=DET}
C {ipin.sym} 0 -400 0 0 {name=p2 lab=TRKA}
C {ipin.sym} 2000 -400 0 0 {name=p3 lab=TRKB}
C {opin.sym} 1760 -40 0 0 {name=p4 lab=HA}
C {opin.sym} 3760 -40 0 0 {name=p5 lab=HB}
C {iopin.sym} -300 -500 0 1 {name=p6 lab=VDD}
C {iopin.sym} -300 -460 0 1 {name=p7 lab=VSS}
N -300 -200 220 -200 {}
N 220 -200 580 -200 {}
N 580 -200 2220 -200 {}
N 2220 -200 2580 -200 {}
T {Branch A} 0 -520 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -400 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 260 -400 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 420 -400 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 0 -400 60 -400 {}
N 140 -400 180 -400 {}
N 180 -400 220 -400 {}
N 180 -400 180 -440 {}
C {lab_pin.sym} 180 -440 0 1 {name=l1 lab=TAB}
N 300 -400 340 -400 {}
N 340 -400 380 -400 {}
N 340 -400 340 -440 {}
C {lab_pin.sym} 340 -440 0 1 {name=l2 lab=TA}
N 460 -400 500 -400 {}
C {lab_pin.sym} 500 -400 0 1 {name=l3 lab=TAD}
T {pMOS phase} 60 -350 0 0 0.2 0.2 {}
T {nMOS phase} 220 -350 0 0 0.2 0.2 {}
T {dummy on after
M1 is off} 380 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 220 -150 220 -200 {}
N 220 -90 220 -40 {}
C {lab_pin.sym} 180 -120 0 0 {name=l4 lab=TA}
C {lab_pin.sym} 220 -120 0 1 {name=l5 lab=VSS}
T {M1 W 1u L 0.13u
8.5 kohm at DET 0.4 V, ss_cold} 280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 2 1 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 580 -150 580 -200 {}
N 580 -90 580 -40 {}
C {lab_pin.sym} 540 -120 0 0 {name=l6 lab=TAB}
C {lab_pin.sym} 580 -120 0 1 {name=l7 lab=VDD}
T {M2 W 0.3u L 0.13u
its junction leaks into the hold} 640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 40 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 780 10 780 -40 {}
N 780 70 780 100 {}
N 780 100 680 100 {}
N 680 100 680 -40 {}
C {lab_pin.sym} 740 40 0 0 {name=l8 lab=TAD}
C {lab_pin.sym} 780 40 0 1 {name=l9 lab=VSS}
T {M3 W 0.5u L 0.13u
half of M1, cancels its charge} 840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 40 0 0 {name=M4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.051e-12 as=0.051e-12 pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 1160 10 1160 -40 {}
N 1160 70 1160 100 {}
N 1160 100 1060 100 {}
N 1060 100 1060 -40 {}
C {lab_pin.sym} 1120 40 0 0 {name=l10 lab=TA}
C {lab_pin.sym} 1160 40 0 1 {name=l11 lab=VDD}
T {M4 W 0.15u L 0.13u
half of M2} 1220 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 20 0 0 {name=C1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
N 1400 -10 1400 -40 {}
N 1400 50 1400 70 {}
C {lab_pin.sym} 1400 70 0 1 {name=l12 lab=VSS}
T {C1 1.00 pF
a swap moves it by 6%
of the difference} 1340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 20 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N 1640 -10 1640 -40 {}
N 1640 50 1640 70 {}
C {lab_pin.sym} 1640 70 0 1 {name=l13 lab=VSS}
T {C2 wire load
route to the comparator} 1600 110 0 0 0.2 0.2 {}
N 220 -40 580 -40 {}
N 580 -40 680 -40 {}
N 680 -40 780 -40 {}
N 780 -40 1060 -40 {}
N 1060 -40 1160 -40 {}
N 1160 -40 1400 -40 {}
N 1400 -40 1640 -40 {}
N 1640 -40 1760 -40 {}
T {Branch B} 2000 -520 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 -400 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2260 -400 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2420 -400 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
N 2000 -400 2060 -400 {}
N 2140 -400 2180 -400 {}
N 2180 -400 2220 -400 {}
N 2180 -400 2180 -440 {}
C {lab_pin.sym} 2180 -440 0 1 {name=l21 lab=TBB}
N 2300 -400 2340 -400 {}
N 2340 -400 2380 -400 {}
N 2340 -400 2340 -440 {}
C {lab_pin.sym} 2340 -440 0 1 {name=l22 lab=TB}
N 2460 -400 2500 -400 {}
C {lab_pin.sym} 2500 -400 0 1 {name=l23 lab=TBD}
T {pMOS phase} 2060 -350 0 0 0.2 0.2 {}
T {nMOS phase} 2220 -350 0 0 0.2 0.2 {}
T {dummy on after
M11 is off} 2380 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -120 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 2220 -150 2220 -200 {}
N 2220 -90 2220 -40 {}
C {lab_pin.sym} 2180 -120 0 0 {name=l24 lab=TB}
C {lab_pin.sym} 2220 -120 0 1 {name=l25 lab=VSS}
T {M11 W 1u L 0.13u
matched to M1} 2280 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -120 2 1 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 2580 -150 2580 -200 {}
N 2580 -90 2580 -40 {}
C {lab_pin.sym} 2540 -120 0 0 {name=l26 lab=TBB}
C {lab_pin.sym} 2580 -120 0 1 {name=l27 lab=VDD}
T {M12 W 0.3u L 0.13u
matched to M2} 2640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 40 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 2780 10 2780 -40 {}
N 2780 70 2780 100 {}
N 2780 100 2680 100 {}
N 2680 100 2680 -40 {}
C {lab_pin.sym} 2740 40 0 0 {name=l28 lab=TBD}
C {lab_pin.sym} 2780 40 0 1 {name=l29 lab=VSS}
T {M13 W 0.5u L 0.13u
half of M11} 2840 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 40 0 0 {name=M14
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.051e-12 as=0.051e-12 pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 3160 10 3160 -40 {}
N 3160 70 3160 100 {}
N 3160 100 3060 100 {}
N 3060 100 3060 -40 {}
C {lab_pin.sym} 3120 40 0 0 {name=l30 lab=TB}
C {lab_pin.sym} 3160 40 0 1 {name=l31 lab=VDD}
T {M14 W 0.15u L 0.13u
half of M12} 3220 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3400 20 0 0 {name=C11
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
N 3400 -10 3400 -40 {}
N 3400 50 3400 70 {}
C {lab_pin.sym} 3400 70 0 1 {name=l32 lab=VSS}
T {C11 matched to C1} 3340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3640 20 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
N 3640 -10 3640 -40 {}
N 3640 50 3640 70 {}
C {lab_pin.sym} 3640 70 0 1 {name=l33 lab=VSS}
T {C12 wire load} 3600 110 0 0 0.2 0.2 {}
N 2220 -40 2580 -40 {}
N 2580 -40 2680 -40 {}
N 2680 -40 2780 -40 {}
N 2780 -40 3060 -40 {}
N 3060 -40 3160 -40 {}
N 3160 -40 3400 -40 {}
N 3400 -40 3640 -40 {}
N 3640 -40 3760 -40 {}
