v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sample_hold (written by sample_hold.py, do not edit by hand)} -1000 -600 0 0 0.5 0.5 {}
C {ipin.sym} -1000 -500 0 0 {name=p1 lab=DET}
C {ipin.sym} -1000 -460 0 0 {name=p2 lab=TRKA}
C {ipin.sym} -1000 -420 0 0 {name=p3 lab=TRKB}
C {opin.sym} -1000 -380 0 0 {name=p4 lab=HA}
C {opin.sym} -1000 -340 0 0 {name=p5 lab=HB}
C {iopin.sym} -1000 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1000 -260 0 0 {name=p7 lab=VSS}
T {Branch A} -600 -600 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 -500 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 -500 0 0 {name=l1 lab=TRKA}
C {lab_pin.sym} -460 -500 0 0 {name=l2 lab=TAB}
T {pMOS phase} -560 -460 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 -370 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 -370 0 0 {name=l3 lab=TAB}
C {lab_pin.sym} -460 -370 0 0 {name=l4 lab=TA}
T {nMOS phase} -560 -330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 -240 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 -240 0 0 {name=l5 lab=TA}
C {lab_pin.sym} -460 -240 0 0 {name=l6 lab=TAD}
T {dummy on after M1 is off} -560 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -530 0 0 {name=l7 lab=DET}
C {lab_pin.sym} 20 -470 0 0 {name=l8 lab=HA}
C {lab_pin.sym} -20 -500 0 0 {name=l9 lab=TA}
C {lab_pin.sym} 20 -500 0 0 {name=l10 lab=VSS}
T {W 1u: 8.5 kohm at DET 0.4 V, ss_cold} -60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -500 0 0 {name=M2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 370 -470 0 0 {name=l11 lab=DET}
C {lab_pin.sym} 370 -530 0 0 {name=l12 lab=HA}
C {lab_pin.sym} 330 -500 0 0 {name=l13 lab=TAB}
C {lab_pin.sym} 370 -500 0 0 {name=l14 lab=VDD}
T {W 0.3u: its junction leaks into the hold} 290 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -500 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 720 -530 0 0 {name=l15 lab=HA}
C {lab_pin.sym} 720 -470 0 0 {name=l16 lab=HA}
C {lab_pin.sym} 680 -500 0 0 {name=l17 lab=TAD}
C {lab_pin.sym} 720 -500 0 0 {name=l18 lab=VSS}
T {half of M1: cancels its charge} 640 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -500 0 0 {name=M4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.051e-12 as=0.051e-12 pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1070 -470 0 0 {name=l19 lab=HA}
C {lab_pin.sym} 1070 -530 0 0 {name=l20 lab=HA}
C {lab_pin.sym} 1030 -500 0 0 {name=l21 lab=TA}
C {lab_pin.sym} 1070 -500 0 0 {name=l22 lab=VDD}
T {half of M2} 990 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -500 0 0 {name=C1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -530 0 0 {name=l23 lab=HA}
C {lab_pin.sym} 1400 -470 0 0 {name=l24 lab=VSS}
T {1.00 pF: a swap moves it by 6% of the difference} 1340 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 -500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1650 -530 0 0 {name=l25 lab=HA}
C {lab_pin.sym} 1650 -470 0 0 {name=l26 lab=VSS}
T {route to the comparator} 1590 -450 0 0 0.2 0.2 {}
T {Branch B} -600 -100 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 0 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 0 0 0 {name=l27 lab=TRKB}
C {lab_pin.sym} -460 0 0 0 {name=l28 lab=TBB}
T {pMOS phase} -560 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 130 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 130 0 0 {name=l29 lab=TBB}
C {lab_pin.sym} -460 130 0 0 {name=l30 lab=TB}
T {nMOS phase} -560 170 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -500 260 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -540 260 0 0 {name=l31 lab=TB}
C {lab_pin.sym} -460 260 0 0 {name=l32 lab=TBD}
T {dummy on after M11 is off} -560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -30 0 0 {name=l33 lab=DET}
C {lab_pin.sym} 20 30 0 0 {name=l34 lab=HB}
C {lab_pin.sym} -20 0 0 0 {name=l35 lab=TB}
C {lab_pin.sym} 20 0 0 0 {name=l36 lab=VSS}
T {W 1u: 8.5 kohm at DET 0.4 V, ss_cold} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 0 0 0 {name=M12
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 370 30 0 0 {name=l37 lab=DET}
C {lab_pin.sym} 370 -30 0 0 {name=l38 lab=HB}
C {lab_pin.sym} 330 0 0 0 {name=l39 lab=TBB}
C {lab_pin.sym} 370 0 0 0 {name=l40 lab=VDD}
T {W 0.3u: its junction leaks into the hold} 290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 720 -30 0 0 {name=l41 lab=HB}
C {lab_pin.sym} 720 30 0 0 {name=l42 lab=HB}
C {lab_pin.sym} 680 0 0 0 {name=l43 lab=TBD}
C {lab_pin.sym} 720 0 0 0 {name=l44 lab=VSS}
T {half of M11: cancels its charge} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 0 0 0 {name=M14
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.051e-12 as=0.051e-12 pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1070 30 0 0 {name=l45 lab=HB}
C {lab_pin.sym} 1070 -30 0 0 {name=l46 lab=HB}
C {lab_pin.sym} 1030 0 0 0 {name=l47 lab=TB}
C {lab_pin.sym} 1070 0 0 0 {name=l48 lab=VDD}
T {half of M12} 990 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C11
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -30 0 0 {name=l49 lab=HB}
C {lab_pin.sym} 1400 30 0 0 {name=l50 lab=VSS}
T {1.00 pF: a swap moves it by 6% of the difference} 1340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 0 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1650 -30 0 0 {name=l51 lab=HB}
C {lab_pin.sym} 1650 30 0 0 {name=l52 lab=VSS}
T {route to the comparator} 1590 50 0 0 0.2 0.2 {}
