v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector} -900 -1360 0 0 0.6 0.6 {}
T {IN drives the gate G through a capacitive divider whose series units follow the code, so the drive at G follows the power taken by the LNA input.
M20 is a source follower biased near cut-off, so it works as a peak rectifier on S1; two RC poles take the tone ripple off DET.
QUIET shorts G to AC ground through C1 for the quiet level. EN low turns every current off and pulls DET to 0 V.} -900 -1280 0 0 0.25 0.25 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -900 -760 0 0 {name=p2 lab=CODE0}
C {ipin.sym} -900 -660 0 0 {name=p3 lab=CODE1}
C {ipin.sym} -900 -560 0 0 {name=p4 lab=CODE2}
C {ipin.sym} -900 -460 0 0 {name=p5 lab=CODE3}
C {ipin.sym} -900 -1000 0 0 {name=p6 lab=EN}
C {ipin.sym} -900 -880 0 0 {name=p7 lab=QUIET}
C {opin.sym} 5720 400 0 0 {name=p8 lab=DET}
C {iopin.sym} -900 -1130 0 1 {name=p9 lab=VDD}
C {iopin.sym} -900 -1100 0 1 {name=p10 lab=VSS}
T {Controls} -900 -1060 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -800 -1000 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -640 -1000 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -800 -880 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -640 -880 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -800 -760 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} -800 -660 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_4.sym} -800 -560 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_8.sym} -800 -460 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_ }
N -900 -1000 -840 -1000 {}
N -760 -1000 -720 -1000 {}
N -720 -1000 -680 -1000 {}
N -720 -1000 -720 -1040 {}
C {lab_pin.sym} -720 -1040 0 1 {name=l1 lab=ENB}
N -600 -1000 -560 -1000 {}
C {lab_pin.sym} -560 -1000 0 1 {name=l2 lab=ENI}
N -900 -880 -840 -880 {}
N -760 -880 -720 -880 {}
N -720 -880 -680 -880 {}
N -720 -880 -720 -920 {}
C {lab_pin.sym} -720 -920 0 1 {name=l3 lab=QB}
N -600 -880 -560 -880 {}
C {lab_pin.sym} -560 -880 0 1 {name=l4 lab=QI}
N -900 -760 -840 -760 {}
N -760 -760 -720 -760 {}
C {lab_pin.sym} -720 -760 0 1 {name=l5 lab=CB0}
N -900 -660 -840 -660 {}
N -760 -660 -720 -660 {}
C {lab_pin.sym} -720 -660 0 1 {name=l6 lab=CB1}
N -900 -560 -840 -560 {}
N -760 -560 -720 -560 {}
C {lab_pin.sym} -720 -560 0 1 {name=l7 lab=CB2}
N -900 -460 -840 -460 {}
N -760 -460 -720 -460 {}
C {lab_pin.sym} -720 -460 0 1 {name=l8 lab=CB3}
T {x1: bias off when EN is low, x2: buffered EN} -880 -960 0 0 0.2 0.2 {}
T {x3: local QUIET, x4: drives M9} -880 -840 0 0 0.2 0.2 {}
T {x5 to x8 (inv_1, 2, 4, 8) are sized with their 1, 2, 4 and 8 units,
so every unit gate sees the same RF ground} -880 -420 0 0 0.2 0.2 {}
T {Bias} 0 -960 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 1 {name=M1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 380 -800 0 0 {name=l400 lab=VDD}
T {M1 W 4u L 1u
reference diode, long for matching} 440 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -800 0 0 {name=M14
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 720 -800 0 1 {name=l401 lab=VDD}
T {M14 W 4u L 1u
copies M1 into M15} 760 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -800 0 0 {name=M2
l=1u
w=4u
ng=1
m=12
model=sg13_lv_pmos
spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 880 -800 0 0 {name=l402 lab=VP}
C {lab_pin.sym} 920 -800 0 1 {name=l403 lab=VDD}
T {M2 12 x W 4u L 1u
48 uA into the replica: VB must be
low impedance to drain the charge
a code step leaves on G} 980 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=M11
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1980 -800 0 0 {name=l404 lab=VP}
C {lab_pin.sym} 2020 -800 0 1 {name=l405 lab=VDD}
T {M11 W 4u L 1u
copies M1 for the sink} 2080 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.17e-12 as=0.17e-12 pd=1.68u ps=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} -20 -800 0 0 {name=l406 lab=ENI}
C {lab_pin.sym} 20 -800 0 1 {name=l407 lab=VDD}
T {M3 W 0.5u L 0.13u
mirrors off only} 60 -790 0 0 0.2 0.2 {}
N -40 -870 20 -870 {}
N 20 -870 380 -870 {}
N 380 -870 720 -870 {}
N 720 -870 920 -870 {}
N 920 -870 2020 -870 {}
C {lab_pin.sym} -40 -870 0 0 {name=l408 lab=VDD}
N 20 -830 20 -870 {}
N 380 -830 380 -870 {}
N 720 -830 720 -870 {}
N 920 -830 920 -870 {}
N 2020 -830 2020 -870 {}
N 420 -800 600 -800 {}
N 600 -800 680 -800 {}
N 600 -800 600 -740 {}
N 600 -740 380 -740 {}
C {lab_pin.sym} 600 -740 0 1 {name=l409 lab=VP}
N 380 -770 380 -740 {}
N 380 -740 380 -710 {}
N 380 -710 380 -670 {}
N 20 -770 20 -710 {}
N 20 -710 380 -710 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -640 0 0 {name=M16
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.04e-12 as=4.24e-12 pd=17.52u ps=26.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 340 -640 0 0 {name=l410 lab=NB}
C {lab_pin.sym} 380 -640 0 1 {name=l411 lab=VSS}
T {M16 W 16u ng 4
wide for headroom
at 1.08 V} 160 -700 0 0 0.2 0.2 {}
N 380 -610 380 -590 {}
C {lab_pin.sym} 380 -590 0 0 {name=l412 lab=NA}
C {sg13g2_pr/rppd.sym} 380 -560 0 0 {name=R1
w=0.5e-6
l=110e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
hide_texts=true
}
N 380 -530 380 -510 {}
C {lab_pin.sym} 380 -510 0 0 {name=l413 lab=NR}
C {sg13g2_pr/rppd.sym} 380 -480 0 0 {name=R2
w=0.5e-6
l=110e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
hide_texts=true
}
N 380 -450 380 -430 {}
C {lab_pin.sym} 380 -430 0 1 {name=l414 lab=VSS}
T {R1, R2 0.5u x 110u each
114 kohm: Vgs of M15
over R is 4 uA} 120 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -560 0 0 {name=M15
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 540 -560 0 0 {name=l415 lab=NA}
C {lab_pin.sym} 580 -560 0 1 {name=l416 lab=VSS}
N 720 -770 720 -620 {}
N 720 -620 580 -620 {}
N 580 -620 580 -590 {}
C {lab_pin.sym} 720 -700 0 1 {name=l417 lab=NB}
N 580 -530 580 -510 {}
C {lab_pin.sym} 580 -510 0 1 {name=l418 lab=VSS}
T {M15 W 1u L 2u
at 4 uA its Vgs barely
moves with temperature} 600 -480 0 0 0.2 0.2 {}
T {Start-up} 0 -1260 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1150 0 0 {name=M19
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.051e-12 as=0.051e-12 pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} -20 -1150 0 0 {name=l419 lab=ENB}
C {lab_pin.sym} 20 -1180 0 1 {name=l420 lab=VDD}
C {lab_pin.sym} 20 -1150 0 1 {name=l421 lab=VDD}
N 20 -1120 20 -1090 {}
C {lab_pin.sym} 20 -1090 0 1 {name=l422 lab=NS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1060 0 0 {name=M23
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.34e-12 as=0.34e-12 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 180 -1060 0 0 {name=l423 lab=NA}
C {lab_pin.sym} 220 -1090 0 1 {name=l424 lab=NS}
C {lab_pin.sym} 220 -1060 0 1 {name=l425 lab=VSS}
C {lab_pin.sym} 220 -1030 0 1 {name=l426 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1060 0 0 {name=M24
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
C {lab_pin.sym} 380 -1060 0 0 {name=l427 lab=ENB}
C {lab_pin.sym} 420 -1090 0 1 {name=l428 lab=NS}
C {lab_pin.sym} 420 -1060 0 1 {name=l429 lab=VSS}
C {lab_pin.sym} 420 -1030 0 1 {name=l430 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1060 0 0 {name=M18
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=0.051e-12 as=0.051e-12 pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 580 -1060 0 0 {name=l431 lab=NS}
C {lab_pin.sym} 620 -1090 0 1 {name=l432 lab=VP}
C {lab_pin.sym} 620 -1060 0 1 {name=l433 lab=VSS}
C {lab_pin.sym} 620 -1030 0 1 {name=l434 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1060 0 0 {name=M17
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
C {lab_pin.sym} 780 -1060 0 0 {name=l435 lab=ENB}
C {lab_pin.sym} 820 -1090 0 1 {name=l436 lab=NB}
C {lab_pin.sym} 820 -1060 0 1 {name=l437 lab=VSS}
C {lab_pin.sym} 820 -1030 0 1 {name=l438 lab=VSS}
T {M19 W 0.15u L 10u raises NS and M18 pulls VP down, so the loop leaves its zero state.
M23 drops NS once NA is up. M24 and M17 hold NS and NB low while EN is low.} 0 -1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -560 0 0 {name=M5
l=0.13u
w=84u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=15.96e-12 as=16.485e-12 pd=102.24u ps=106.34u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 920 -770 920 -650 {}
N 920 -650 920 -620 {}
N 920 -620 920 -590 {}
N 880 -560 860 -560 {}
N 860 -560 860 -620 {}
N 860 -620 920 -620 {}
C {lab_pin.sym} 920 -560 0 1 {name=l22 lab=VSS}
N 920 -530 920 -500 {}
N 920 -500 920 -470 {}
C {lab_pin.sym} 920 -500 0 0 {name=l23 lab=VM}
T {M5 W 84u L 0.13u ng 48
M20 density, DET quiet at VM} 980 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -440 0 0 {name=R9
w=0.5e-6
l=4.03e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
hide_texts=true
}
N 920 -410 920 -390 {}
C {lab_pin.sym} 920 -390 0 1 {name=l24 lab=VSS}
T {R9 0.5u x 4.03u
2.1 kohm: quiet level near 0.1 V,
low for the hold switches} 720 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -560 0 0 {name=M12
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52e-12 as=2.12e-12 pd=9.52u ps=14.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 2020 -770 2020 -650 {}
N 2020 -650 2020 -620 {}
N 2020 -620 2020 -590 {}
N 1980 -560 1960 -560 {}
N 1960 -560 1960 -620 {}
N 1960 -620 2020 -620 {}
C {lab_pin.sym} 2020 -560 0 1 {name=l25 lab=VSS}
N 2020 -530 2020 -510 {}
C {lab_pin.sym} 2020 -510 0 1 {name=l26 lab=VSS}
T {M12 W 8u L 1u ng 4
sink reference kept off VB} 2060 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 -600 0 0 {name=C9
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
N 2280 -630 2280 -650 {}
N 2280 -570 2280 -550 {}
C {lab_pin.sym} 2280 -550 0 1 {name=l27 lab=VSS}
T {0.29 pF: quiet sink gate} 2220 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -600 0 0 {name=C10
model=cap_cmim
w=14.14e-6
l=14.14e-6
m=1
spiceprefix=X
}
N 1400 -630 1400 -650 {}
N 1400 -570 1400 -550 {}
C {lab_pin.sym} 1400 -550 0 1 {name=l28 lab=VSS}
T {0.3 pF: keeps the tone off M5} 1340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -600 0 0 {name=M7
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
N 1620 -630 1620 -650 {}
C {lab_pin.sym} 1580 -600 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 1620 -600 0 1 {name=l30 lab=VSS}
N 1620 -570 1620 -550 {}
C {lab_pin.sym} 1620 -550 0 1 {name=l31 lab=VSS}
T {M7 W 0.5u
gate bias off} 1680 -620 0 0 0.2 0.2 {}
N 920 -650 1400 -650 {}
N 1400 -650 1620 -650 {}
N 1620 -650 1720 -650 {}
C {lab_pin.sym} 1720 -650 0 1 {name=l32 lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -440 0 0 {name=M8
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
N 920 -500 1220 -500 {}
N 1220 -500 1220 -470 {}
C {lab_pin.sym} 1180 -440 0 0 {name=l33 lab=ENB}
C {lab_pin.sym} 1220 -440 0 1 {name=l34 lab=VSS}
N 1220 -410 1220 -390 {}
C {lab_pin.sym} 1220 -390 0 1 {name=l35 lab=VSS}
T {M8 W 0.5u
stack off} 1280 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -600 0 0 {name=M13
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
N 2520 -630 2520 -650 {}
C {lab_pin.sym} 2480 -600 0 0 {name=l36 lab=ENB}
C {lab_pin.sym} 2520 -600 0 1 {name=l37 lab=VSS}
N 2520 -570 2520 -550 {}
C {lab_pin.sym} 2520 -550 0 1 {name=l38 lab=VSS}
T {M13 W 0.5u
sink off} 2580 -620 0 0 0.2 0.2 {}
N 2020 -650 2280 -650 {}
N 2280 -650 2520 -650 {}
N 2520 -650 2620 -650 {}
C {lab_pin.sym} 2620 -650 0 1 {name=l39 lab=VN}
T {Gate bias and quiet short} 3340 100 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 3700 240 0 0 {name=R3
w=0.5e-6
l=9.46e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
hide_texts=true
}
N 3700 210 3700 190 {}
C {lab_pin.sym} 3700 190 0 1 {name=l40 lab=VB}
N 3700 270 3700 300 {}
T {R3 0.5u x 9.46u
5 kohm: gate recovers from
bank kicks fast} 3400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3860 360 0 0 {name=C1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
N 3860 330 3860 300 {}
N 3860 390 3860 450 {}
C {lab_pin.sym} 3860 450 0 0 {name=l41 lab=Y}
T {C1 1 pF
AC ground for the quiet short} 3720 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 510 0 0 {name=M9
l=0.13u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.44e-12 as=1.44e-12 pd=9.44u ps=9.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 4000 480 4000 450 {}
C {lab_pin.sym} 3960 510 0 0 {name=l42 lab=QI}
C {lab_pin.sym} 4000 510 0 1 {name=l43 lab=VSS}
N 4000 540 4000 560 {}
C {lab_pin.sym} 4000 560 0 1 {name=l44 lab=VSS}
T {M9 W 6u L 0.13u ng 3
70 ohm, tone at G drops to 30%} 3880 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4120 510 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
N 4120 480 4120 450 {}
N 4120 540 4120 560 {}
C {lab_pin.sym} 4120 560 0 1 {name=l45 lab=VSS}
T {C5 bottom plate of C1} 4080 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4260 510 0 0 {name=R8
w=0.5e-6
l=19.19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
hide_texts=true
}
N 4260 480 4260 450 {}
N 4260 540 4260 560 {}
C {lab_pin.sym} 4260 560 0 1 {name=l46 lab=VSS}
T {R8 0.5u x 19.19u
10 kohm: Y at 0 V, no kick when M9 closes.
Y rectifies the tone on its junction,
so it must recover within 10 ns.} 4220 600 0 0 0.2 0.2 {}
N 3860 450 4000 450 {}
N 4000 450 4120 450 {}
N 4120 450 4260 450 {}
C {sg13g2_pr/cap_cpara.sym} 3540 360 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
N 3540 330 3540 300 {}
N 3540 390 3540 410 {}
C {lab_pin.sym} 3540 410 0 1 {name=l47 lab=VSS}
T {C6 gate net} 3500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -250 60 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
N -250 30 -250 0 {}
N -250 90 -250 110 {}
C {lab_pin.sym} -250 110 0 1 {name=l48 lab=VSS}
T {C7 input route} -300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3380 360 0 0 {name=C11
model=cap_cmim
w=2.58e-6
l=2.58e-6
m=1
spiceprefix=X
}
N 3380 330 3380 300 {}
N 3380 390 3380 410 {}
C {lab_pin.sym} 3380 410 0 1 {name=l49 lab=VSS}
T {C11 10 fF
shunt with the gate,
sets the law} 3340 440 0 0 0.2 0.2 {}
T {Input divider} 0 -200 0 0 0.35 0.35 {}
T {Fixed units M30 to M34, C40 to C44
switch W 2u: 1 kohm, a seventh of the unit
MIM 2.5u x 2.5u, all units matched} 0 -120 0 0 0.2 0.2 {}
T {Bit 0
M35, C45
keeper M60} 700 -120 0 0 0.2 0.2 {}
T {Bit 1
M36, M37, C46, C47
keeper M61} 980 -120 0 0 0.2 0.2 {}
T {Bit 2
M38 to M41, C48 to C51
keeper M62} 1400 -120 0 0 0.2 0.2 {}
T {Bit 3
M42 to M49, C52 to C59
keeper M63} 2100 -120 0 0 0.2 0.2 {}
T {The code switches series units, so the gain at G rises near the square root of the code capacitance.
Keepers M60 to M63, W 0.15u L 1u per unit, hold off units at VDD; their capacitance is in step with the units.} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=M30
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} -20 60 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l101 lab=VDD}
N 20 30 20 0 {}
N 20 90 20 130 {}
N 20 130 20 160 {}
C {sg13g2_pr/cap_cmim.sym} 20 190 0 0 {name=C40
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 20 220 20 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 60 0 0 {name=M31
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 120 60 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 160 60 0 1 {name=l103 lab=VDD}
N 160 30 160 0 {}
N 160 90 160 130 {}
N 160 130 160 160 {}
C {sg13g2_pr/cap_cmim.sym} 160 190 0 0 {name=C41
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 160 220 160 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 60 0 0 {name=M32
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 260 60 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 300 60 0 1 {name=l105 lab=VDD}
N 300 30 300 0 {}
N 300 90 300 130 {}
N 300 130 300 160 {}
C {sg13g2_pr/cap_cmim.sym} 300 190 0 0 {name=C42
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 300 220 300 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 60 0 0 {name=M33
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 400 60 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 440 60 0 1 {name=l107 lab=VDD}
N 440 30 440 0 {}
N 440 90 440 130 {}
N 440 130 440 160 {}
C {sg13g2_pr/cap_cmim.sym} 440 190 0 0 {name=C43
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 440 220 440 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 0 0 {name=M34
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 540 60 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 580 60 0 1 {name=l109 lab=VDD}
N 580 30 580 0 {}
N 580 90 580 130 {}
N 580 130 580 160 {}
C {sg13g2_pr/cap_cmim.sym} 580 190 0 0 {name=C44
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 580 220 580 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=M35
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 680 60 0 0 {name=l110 lab=CB0}
C {lab_pin.sym} 720 60 0 1 {name=l111 lab=VDD}
N 720 30 720 0 {}
N 720 90 720 130 {}
N 720 130 720 160 {}
C {sg13g2_pr/cap_cmim.sym} 720 190 0 0 {name=C45
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 720 220 720 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 60 0 0 {name=M36
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 960 60 0 0 {name=l112 lab=CB1}
C {lab_pin.sym} 1000 60 0 1 {name=l113 lab=VDD}
N 1000 30 1000 0 {}
N 1000 90 1000 130 {}
N 1000 130 1000 160 {}
C {sg13g2_pr/cap_cmim.sym} 1000 190 0 0 {name=C46
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 1000 220 1000 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 60 0 0 {name=M37
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1100 60 0 0 {name=l114 lab=CB1}
C {lab_pin.sym} 1140 60 0 1 {name=l115 lab=VDD}
N 1140 30 1140 0 {}
N 1140 90 1140 130 {}
N 1140 130 1140 160 {}
C {sg13g2_pr/cap_cmim.sym} 1140 190 0 0 {name=C47
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 1140 220 1140 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 60 0 0 {name=M38
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1380 60 0 0 {name=l116 lab=CB2}
C {lab_pin.sym} 1420 60 0 1 {name=l117 lab=VDD}
N 1420 30 1420 0 {}
N 1420 90 1420 130 {}
N 1420 130 1420 160 {}
C {sg13g2_pr/cap_cmim.sym} 1420 190 0 0 {name=C48
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 1420 220 1420 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 60 0 0 {name=M39
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1520 60 0 0 {name=l118 lab=CB2}
C {lab_pin.sym} 1560 60 0 1 {name=l119 lab=VDD}
N 1560 30 1560 0 {}
N 1560 90 1560 130 {}
N 1560 130 1560 160 {}
C {sg13g2_pr/cap_cmim.sym} 1560 190 0 0 {name=C49
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 1560 220 1560 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 60 0 0 {name=M40
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1660 60 0 0 {name=l120 lab=CB2}
C {lab_pin.sym} 1700 60 0 1 {name=l121 lab=VDD}
N 1700 30 1700 0 {}
N 1700 90 1700 130 {}
N 1700 130 1700 160 {}
C {sg13g2_pr/cap_cmim.sym} 1700 190 0 0 {name=C50
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 1700 220 1700 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 60 0 0 {name=M41
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1800 60 0 0 {name=l122 lab=CB2}
C {lab_pin.sym} 1840 60 0 1 {name=l123 lab=VDD}
N 1840 30 1840 0 {}
N 1840 90 1840 130 {}
N 1840 130 1840 160 {}
C {sg13g2_pr/cap_cmim.sym} 1840 190 0 0 {name=C51
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 1840 220 1840 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=M42
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 2080 60 0 0 {name=l124 lab=CB3}
C {lab_pin.sym} 2120 60 0 1 {name=l125 lab=VDD}
N 2120 30 2120 0 {}
N 2120 90 2120 130 {}
N 2120 130 2120 160 {}
C {sg13g2_pr/cap_cmim.sym} 2120 190 0 0 {name=C52
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 2120 220 2120 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 60 0 0 {name=M43
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 2220 60 0 0 {name=l126 lab=CB3}
C {lab_pin.sym} 2260 60 0 1 {name=l127 lab=VDD}
N 2260 30 2260 0 {}
N 2260 90 2260 130 {}
N 2260 130 2260 160 {}
C {sg13g2_pr/cap_cmim.sym} 2260 190 0 0 {name=C53
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 2260 220 2260 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 60 0 0 {name=M44
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 2360 60 0 0 {name=l128 lab=CB3}
C {lab_pin.sym} 2400 60 0 1 {name=l129 lab=VDD}
N 2400 30 2400 0 {}
N 2400 90 2400 130 {}
N 2400 130 2400 160 {}
C {sg13g2_pr/cap_cmim.sym} 2400 190 0 0 {name=C54
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 2400 220 2400 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 60 0 0 {name=M45
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 2500 60 0 0 {name=l130 lab=CB3}
C {lab_pin.sym} 2540 60 0 1 {name=l131 lab=VDD}
N 2540 30 2540 0 {}
N 2540 90 2540 130 {}
N 2540 130 2540 160 {}
C {sg13g2_pr/cap_cmim.sym} 2540 190 0 0 {name=C55
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 2540 220 2540 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 60 0 0 {name=M46
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 2640 60 0 0 {name=l132 lab=CB3}
C {lab_pin.sym} 2680 60 0 1 {name=l133 lab=VDD}
N 2680 30 2680 0 {}
N 2680 90 2680 130 {}
N 2680 130 2680 160 {}
C {sg13g2_pr/cap_cmim.sym} 2680 190 0 0 {name=C56
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 2680 220 2680 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 60 0 0 {name=M47
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 2780 60 0 0 {name=l134 lab=CB3}
C {lab_pin.sym} 2820 60 0 1 {name=l135 lab=VDD}
N 2820 30 2820 0 {}
N 2820 90 2820 130 {}
N 2820 130 2820 160 {}
C {sg13g2_pr/cap_cmim.sym} 2820 190 0 0 {name=C57
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 2820 220 2820 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 60 0 0 {name=M48
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 2920 60 0 0 {name=l136 lab=CB3}
C {lab_pin.sym} 2960 60 0 1 {name=l137 lab=VDD}
N 2960 30 2960 0 {}
N 2960 90 2960 130 {}
N 2960 130 2960 160 {}
C {sg13g2_pr/cap_cmim.sym} 2960 190 0 0 {name=C58
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 2960 220 2960 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 60 0 0 {name=M49
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.68e-12 as=0.68e-12 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 3060 60 0 0 {name=l138 lab=CB3}
C {lab_pin.sym} 3100 60 0 1 {name=l139 lab=VDD}
N 3100 30 3100 0 {}
N 3100 90 3100 130 {}
N 3100 130 3100 160 {}
C {sg13g2_pr/cap_cmim.sym} 3100 190 0 0 {name=C59
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X
hide_texts=true
}
N 3100 220 3100 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 190 2 1 {name=M60
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.051e-12 as=0.051e-12 pd=0.98u ps=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 860 160 860 130 {}
C {lab_pin.sym} 820 190 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 860 190 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 860 220 0 1 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 190 2 1 {name=M61
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.102e-12 as=0.102e-12 pd=1.28u ps=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 1280 160 1280 130 {}
C {lab_pin.sym} 1240 190 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1280 190 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 1280 220 0 1 {name=l145 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 190 2 1 {name=M62
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.204e-12 as=0.204e-12 pd=1.88u ps=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 1980 160 1980 130 {}
C {lab_pin.sym} 1940 190 0 0 {name=l146 lab=VSS}
C {lab_pin.sym} 1980 190 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1980 220 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 190 2 1 {name=M63
l=1u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=0.408e-12 as=0.408e-12 pd=3.08u ps=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 3240 160 3240 130 {}
C {lab_pin.sym} 3200 190 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 3240 190 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 3240 220 0 1 {name=l151 lab=VDD}
N -400 0 -250 0 {}
N -250 0 20 0 {}
N 20 0 160 0 {}
N 160 0 300 0 {}
N 300 0 440 0 {}
N 440 0 580 0 {}
N 580 0 720 0 {}
N 720 0 1000 0 {}
N 1000 0 1140 0 {}
N 1140 0 1420 0 {}
N 1420 0 1560 0 {}
N 1560 0 1700 0 {}
N 1700 0 1840 0 {}
N 1840 0 2120 0 {}
N 2120 0 2260 0 {}
N 2260 0 2400 0 {}
N 2400 0 2540 0 {}
N 2540 0 2680 0 {}
N 2680 0 2820 0 {}
N 2820 0 2960 0 {}
N 2960 0 3100 0 {}
N 20 130 160 130 {}
N 160 130 300 130 {}
N 300 130 440 130 {}
N 440 130 580 130 {}
C {lab_pin.sym} 20 130 0 0 {name=l152 lab=XF}
N 720 130 860 130 {}
C {lab_pin.sym} 720 130 0 0 {name=l153 lab=X0}
N 1000 130 1140 130 {}
N 1140 130 1280 130 {}
C {lab_pin.sym} 1000 130 0 0 {name=l154 lab=X1}
N 1420 130 1560 130 {}
N 1560 130 1700 130 {}
N 1700 130 1840 130 {}
N 1840 130 1980 130 {}
C {lab_pin.sym} 1420 130 0 0 {name=l155 lab=X2}
N 2120 130 2260 130 {}
N 2260 130 2400 130 {}
N 2400 130 2540 130 {}
N 2540 130 2680 130 {}
N 2680 130 2820 130 {}
N 2820 130 2960 130 {}
N 2960 130 3100 130 {}
N 3100 130 3240 130 {}
C {lab_pin.sym} 2120 130 0 0 {name=l156 lab=X3}
N 20 300 160 300 {}
N 160 300 300 300 {}
N 300 300 440 300 {}
N 440 300 580 300 {}
N 580 300 720 300 {}
N 720 300 1000 300 {}
N 1000 300 1140 300 {}
N 1140 300 1420 300 {}
N 1420 300 1560 300 {}
N 1560 300 1700 300 {}
N 1700 300 1840 300 {}
N 1840 300 2120 300 {}
N 2120 300 2260 300 {}
N 2260 300 2400 300 {}
N 2400 300 2540 300 {}
N 2540 300 2680 300 {}
N 2680 300 2820 300 {}
N 2820 300 2960 300 {}
N 2960 300 3100 300 {}
N 3100 300 3380 300 {}
N 3380 300 3540 300 {}
N 3540 300 3700 300 {}
N 3700 300 3860 300 {}
N 3860 300 4400 300 {}
N 4400 300 4480 300 {}
N 4400 300 4400 270 {}
C {lab_pin.sym} 4400 270 0 1 {name=l157 lab=G}
T {Rectifier and ripple filter} 4500 150 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 300 0 0 {name=M20
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.04e-12 as=3.64e-12 pd=19.04u ps=23.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 4520 270 4520 240 {}
C {lab_pin.sym} 4520 240 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 4520 300 0 1 {name=l161 lab=VSS}
N 4520 330 4520 400 {}
T {M20 W 16u L 0.13u ng 8
weak inversion at 9 uA, a peak rectifier} 4580 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 480 0 0 {name=M21
l=1u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.72e-12 as=3.72e-12 pd=23.72u ps=23.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 4520 450 4520 400 {}
C {lab_pin.sym} 4480 480 0 0 {name=l162 lab=VN}
C {lab_pin.sym} 4520 480 0 1 {name=l163 lab=VSS}
N 4520 510 4520 530 {}
C {lab_pin.sym} 4520 530 0 1 {name=l164 lab=VSS}
T {M21 W 18u L 1u ng 9
2.25x M12: 9 uA, near cut-off,
yet settles the hold in 75 ns} 4440 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4680 460 0 0 {name=C2
model=cap_cmim
w=16.33e-6
l=16.33e-6
m=1
spiceprefix=X
}
N 4680 430 4680 400 {}
N 4680 490 4680 510 {}
C {lab_pin.sym} 4680 510 0 1 {name=l165 lab=VSS}
T {0.4 pF: peak hold,
first pole} 4640 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4820 400 3 0 {name=R6
w=0.5e-6
l=3.62e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
hide_texts=true
}
T {R6 0.5u x 3.62u
2 kohm: ripple pole 0.8 ns} 4760 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4960 460 0 0 {name=C3
model=cap_cmim
w=16.33e-6
l=16.33e-6
m=1
spiceprefix=X
}
N 4960 430 4960 400 {}
N 4960 490 4960 510 {}
C {lab_pin.sym} 4960 510 0 1 {name=l166 lab=VSS}
T {0.4 pF: ripple pole} 4920 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5100 400 3 0 {name=R7
w=0.5e-6
l=5.57e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
hide_texts=true
}
T {R7 0.5u x 5.57u
3 kohm: pole with C4
and the hold cap} 5040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5240 460 0 0 {name=C4
model=cap_cmim
w=11.55e-6
l=11.55e-6
m=1
spiceprefix=X
}
N 5240 430 5240 400 {}
N 5240 490 5240 510 {}
C {lab_pin.sym} 5240 510 0 1 {name=l167 lab=VSS}
T {0.2 pF: pole when
no branch tracks} 5200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5420 460 0 0 {name=M22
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
N 5440 430 5440 400 {}
C {lab_pin.sym} 5400 460 0 0 {name=l168 lab=ENB}
C {lab_pin.sym} 5440 460 0 1 {name=l169 lab=VSS}
N 5440 490 5440 510 {}
C {lab_pin.sym} 5440 510 0 1 {name=l170 lab=VSS}
T {M22 W 0.5u L 0.13u
DET at 0 V when off} 5400 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 460 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
N 5600 430 5600 400 {}
N 5600 490 5600 510 {}
C {lab_pin.sym} 5600 510 0 1 {name=l171 lab=VSS}
T {route to the hold} 5580 570 0 0 0.2 0.2 {}
N 4520 400 4620 400 {}
N 4620 400 4680 400 {}
N 4620 400 4620 370 {}
C {lab_pin.sym} 4620 370 0 1 {name=l172 lab=S1}
N 4680 400 4790 400 {}
N 4850 400 4910 400 {}
N 4910 400 4960 400 {}
N 4910 400 4910 370 {}
C {lab_pin.sym} 4910 370 0 1 {name=l173 lab=N2}
N 4960 400 5070 400 {}
N 5130 400 5240 400 {}
N 5240 400 5440 400 {}
N 5440 400 5600 400 {}
N 5600 400 5720 400 {}
