v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -2900 -2120 0 0 0.6 0.6 {}
T {Swap switches take INA and INB to the preamplifier gates GA and GB, straight or crossed, and open during each strobe.
The pMOS preamplifier drives DA and DB, which start the StrongARM latch when RST falls; the NOR latch holds the decision on OUT.
The trim adds nMOS capacitance to DA or DB. EN low turns the tail off and holds OUT low.} -2900 -2040 0 0 0.25 0.25 {}
C {ipin.sym} -2900 -900 0 0 {name=p1 lab=INA}
C {ipin.sym} -2900 -420 0 0 {name=p2 lab=INB}
C {ipin.sym} -2900 -1600 0 0 {name=p3 lab=STROBE}
C {ipin.sym} -2900 -1300 0 0 {name=p4 lab=SWAP}
C {ipin.sym} -1000 560 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -1000 600 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -1000 640 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -1000 680 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -1000 720 0 0 {name=p9 lab=TRIM4}
C {ipin.sym} -1000 760 0 0 {name=p10 lab=TRIM5}
C {ipin.sym} -2900 -1460 0 0 {name=p11 lab=EN}
C {opin.sym} 3480 -180 0 0 {name=p12 lab=OUT}
C {iopin.sym} -2900 -1860 0 1 {name=p13 lab=VDD}
C {iopin.sym} -2900 -1820 0 1 {name=p14 lab=VSS}
T {Preamplifier} 280 -1120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -760 0 0 {name=MT
l=0.26u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=9.12e-12 as=1.092e-11 pd=51.04u ps=63.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 900 -790 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 860 -760 0 0 {name=l2 lab=VB}
C {lab_pin.sym} 900 -760 0 1 {name=l3 lab=VDD}
N 900 -730 900 -660 {}
T {MT W 48u L 0.26u ng 8
24 times MB, 160 uA at tt} 960 -830 0 0 0.2 0.2 {}
T {The tail stays on through reset, so the input pair
and its gate charge are settled when STROBE rises.} 960 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -580 0 0 {name=M1
l=0.26u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=4.56e-12 as=6.36e-12 pd=25.52u ps=38.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 300 -610 300 -660 {}
C {lab_pin.sym} 300 -580 0 1 {name=l4 lab=TAIL}
T {M1 W 24u L 0.26u ng 4
1.3 mV offset sigma, half the gate
area so a swap shares less} 370 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -580 0 1 {name=M2
l=0.26u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=4.56e-12 as=6.36e-12 pd=25.52u ps=38.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 1500 -610 1500 -660 {}
C {lab_pin.sym} 1500 -580 0 0 {name=l5 lab=TAIL}
T {M2 matched to M1} 1560 -540 0 0 0.2 0.2 {}
N 300 -660 600 -660 {}
N 600 -660 900 -660 {}
N 900 -660 1500 -660 {}
N 600 -660 600 -690 {}
C {lab_pin.sym} 600 -690 0 1 {name=l6 lab=TAIL}
N 1540 -580 1700 -580 {}
N 1700 -580 1700 -800 {}
N 1700 -800 1700 -1000 {}
N 1700 -800 1740 -800 {}
C {lab_pin.sym} 1740 -800 0 1 {name=l7 lab=GB}
N -800 -1000 1700 -1000 {}
N 0 -580 0 -610 {}
C {lab_pin.sym} 0 -610 0 1 {name=l8 lab=GA}
N 300 -550 300 -480 {}
N 300 -480 300 -250 {}
N 300 -250 300 0 {}
N 300 0 300 140 {}
N 300 140 640 140 {}
N 300 0 260 0 {}
C {lab_pin.sym} 260 0 0 0 {name=l9 lab=DA}
N 1500 -550 1500 -480 {}
N 1500 -480 1500 -250 {}
N 1500 -250 1500 0 {}
N 1500 0 1500 140 {}
N 1500 140 1160 140 {}
N 1500 0 1540 0 {}
C {lab_pin.sym} 1540 0 0 1 {name=l10 lab=DB}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -420 0 0 {name=MR1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 180 -450 180 -480 {}
N 180 -480 300 -480 {}
N 180 -390 180 -370 {}
C {lab_pin.sym} 180 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 140 -420 0 0 {name=l12 lab=RST}
C {lab_pin.sym} 180 -420 0 1 {name=l13 lab=VSS}
T {MR1 W 4u L 0.13u
sinks the tail current
in reset with 15 mV left} -140 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -420 0 1 {name=MR2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 1620 -450 1620 -480 {}
N 1620 -480 1500 -480 {}
N 1620 -390 1620 -370 {}
C {lab_pin.sym} 1620 -370 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1660 -420 0 1 {name=l15 lab=RST}
C {lab_pin.sym} 1620 -420 0 0 {name=l16 lab=VSS}
T {MR2 matched to MR1} 1720 -470 0 0 0.2 0.2 {}
T {Latch} 640 -380 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -260 0 1 {name=M3
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.8e-13 as=6.8e-13 pd=2.76u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 680 -290 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 680 -260 0 0 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -260 0 0 {name=M4
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.8e-13 as=6.8e-13 pd=2.76u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1120 -290 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1120 -260 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 1 {name=M5
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.8e-13 as=6.8e-13 pd=2.76u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 680 -40 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -40 0 0 {name=M6
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.8e-13 as=6.8e-13 pd=2.76u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1120 -40 0 1 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 140 0 0 {name=MIA
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52e-12 as=2.72e-12 pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 680 140 0 1 {name=l26 lab=VSS}
N 680 170 680 190 {}
C {lab_pin.sym} 680 190 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 140 0 1 {name=MIB
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52e-12 as=2.72e-12 pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1120 140 0 0 {name=l28 lab=VSS}
N 1120 170 1120 190 {}
C {lab_pin.sym} 1120 190 0 0 {name=l29 lab=VSS}
N 680 -230 680 -190 {}
N 680 -190 680 -120 {}
N 680 -120 680 -70 {}
C {lab_pin.sym} 680 -190 0 0 {name=l30 lab=OA}
N 680 -10 680 30 {}
N 680 30 680 70 {}
N 680 70 680 110 {}
C {lab_pin.sym} 680 30 0 1 {name=l31 lab=SA}
N 1120 -230 1120 -150 {}
N 1120 -150 1120 -120 {}
N 1120 -120 1120 -70 {}
C {lab_pin.sym} 1120 -150 0 1 {name=l32 lab=OB}
N 1120 -10 1120 30 {}
N 1120 30 1120 70 {}
N 1120 70 1120 110 {}
C {lab_pin.sym} 1120 30 0 0 {name=l33 lab=SB}
N 720 -260 760 -260 {}
N 720 -40 760 -40 {}
N 760 -260 760 -150 {}
N 760 -150 760 -40 {}
N 1080 -260 1040 -260 {}
N 1080 -40 1040 -40 {}
N 1040 -260 1040 -190 {}
N 1040 -190 1040 -40 {}
N 680 -190 1040 -190 {}
N 1120 -150 760 -150 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -150 0 0 {name=MRP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 480 -180 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 480 -150 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 440 -150 0 0 {name=l36 lab=EVAL}
N 480 -120 680 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -150 0 1 {name=MRP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1320 -180 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1320 -150 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1360 -150 0 1 {name=l39 lab=EVAL}
N 1320 -120 1120 -120 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 40 0 0 {name=MRP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 480 10 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 480 40 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 440 40 0 0 {name=l42 lab=EVAL}
N 480 70 680 70 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 40 0 1 {name=MRP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1320 10 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1320 40 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1360 40 0 1 {name=l45 lab=EVAL}
N 1320 70 1120 70 {}
T {M3, M4 W 2u L 0.13u ng 2: fast regeneration, 0.03 of their offset reaches the input
M5, M6 W 2u L 0.3u ng 2: 0.5 mV sigma at the input, 1.7 ns at ss_cold
MIA, MIB W 8u L 1u ng 2: 1.9 mV sigma, divided by a preamplifier gain of 4.5
MRP1 to MRP4 W 1u L 0.13u: precharge well inside the reset phase} 380 260 0 0 0.2 0.2 {}
T {Trim decoders} -1000 460 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -600 560 0 0 {name=x_tb0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -660 540 0 0 {name=l50 lab=TRIM5}
C {lab_pin.sym} -660 580 0 0 {name=l51 lab=TRIM0}
C {lab_pin.sym} -540 560 0 1 {name=l52 lab=TB0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -600 700 0 0 {name=x_ta0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -660 680 0 0 {name=l53 lab=TRIM5}
C {lab_pin.sym} -660 720 0 0 {name=l54 lab=TRIM0}
C {lab_pin.sym} -540 700 0 1 {name=l55 lab=TA0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} -300 560 0 0 {name=x_tb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -360 540 0 0 {name=l56 lab=TRIM5}
C {lab_pin.sym} -360 580 0 0 {name=l57 lab=TRIM1}
C {lab_pin.sym} -240 560 0 1 {name=l58 lab=TB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -300 700 0 0 {name=x_ta1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -360 680 0 0 {name=l59 lab=TRIM5}
C {lab_pin.sym} -360 720 0 0 {name=l60 lab=TRIM1}
C {lab_pin.sym} -240 700 0 1 {name=l61 lab=TA1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 560 0 0 {name=x_tb2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 540 0 0 {name=l62 lab=TRIM5}
C {lab_pin.sym} -60 580 0 0 {name=l63 lab=TRIM2}
C {lab_pin.sym} 60 560 0 1 {name=l64 lab=TB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 700 0 0 {name=x_ta2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 680 0 0 {name=l65 lab=TRIM5}
C {lab_pin.sym} -60 720 0 0 {name=l66 lab=TRIM2}
C {lab_pin.sym} 60 700 0 1 {name=l67 lab=TA2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 560 0 0 {name=x_tb3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 540 0 0 {name=l68 lab=TRIM5}
C {lab_pin.sym} 240 580 0 0 {name=l69 lab=TRIM3}
C {lab_pin.sym} 360 560 0 1 {name=l70 lab=TB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 700 0 0 {name=x_ta3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 240 680 0 0 {name=l71 lab=TRIM5}
C {lab_pin.sym} 240 720 0 0 {name=l72 lab=TRIM3}
C {lab_pin.sym} 360 700 0 1 {name=l73 lab=TA3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 560 0 0 {name=x_tb4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 540 0 0 {name=l74 lab=TRIM5}
C {lab_pin.sym} 540 580 0 0 {name=l75 lab=TRIM4}
C {lab_pin.sym} 660 560 0 1 {name=l76 lab=TB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 700 0 0 {name=x_ta4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 540 680 0 0 {name=l77 lab=TRIM5}
C {lab_pin.sym} 540 720 0 0 {name=l78 lab=TRIM4}
C {lab_pin.sym} 660 700 0 1 {name=l79 lab=TA4}
T {Codes 32 to 63 switch units onto DB and codes 0 to 31 onto DA, so the threshold rises with the code.
Codes 31 and 32 both leave every unit off.} -1000 800 0 0 0.2 0.2 {}
T {Offset trim} -780 -340 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -190 0 1 {name=MCB0
l=0.14u
w=0.28u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=9.52e-14 as=9.52e-14 pd=1.24u ps=1.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 1660 -220 1660 -250 {}
N 1660 -160 1660 -140 {}
N 1660 -140 1760 -140 {}
N 1760 -140 1760 -250 {}
C {lab_pin.sym} 1700 -190 0 1 {name=l80 lab=TB0}
C {lab_pin.sym} 1660 -190 0 0 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -190 0 0 {name=MCA0
l=0.14u
w=0.28u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=9.52e-14 as=9.52e-14 pd=1.24u ps=1.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 140 -220 140 -250 {}
N 140 -160 140 -140 {}
N 140 -140 40 -140 {}
N 40 -140 40 -250 {}
C {lab_pin.sym} 100 -190 0 0 {name=l82 lab=TA0}
C {lab_pin.sym} 140 -190 0 1 {name=l83 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -190 0 1 {name=MCB1
l=0.14u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.904e-13 as=1.904e-13 pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 1860 -220 1860 -250 {}
N 1860 -160 1860 -140 {}
N 1860 -140 1960 -140 {}
N 1960 -140 1960 -250 {}
C {lab_pin.sym} 1900 -190 0 1 {name=l84 lab=TB1}
C {lab_pin.sym} 1860 -190 0 0 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 -190 0 0 {name=MCA1
l=0.14u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.904e-13 as=1.904e-13 pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -60 -220 -60 -250 {}
N -60 -160 -60 -140 {}
N -60 -140 -160 -140 {}
N -160 -140 -160 -250 {}
C {lab_pin.sym} -100 -190 0 0 {name=l86 lab=TA1}
C {lab_pin.sym} -60 -190 0 1 {name=l87 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -190 0 1 {name=MCB2
l=0.14u
w=1.12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 2060 -220 2060 -250 {}
N 2060 -160 2060 -140 {}
N 2060 -140 2160 -140 {}
N 2160 -140 2160 -250 {}
C {lab_pin.sym} 2100 -190 0 1 {name=l88 lab=TB2}
C {lab_pin.sym} 2060 -190 0 0 {name=l89 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -190 0 0 {name=MCA2
l=0.14u
w=1.12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -260 -220 -260 -250 {}
N -260 -160 -260 -140 {}
N -260 -140 -360 -140 {}
N -360 -140 -360 -250 {}
C {lab_pin.sym} -300 -190 0 0 {name=l90 lab=TA2}
C {lab_pin.sym} -260 -190 0 1 {name=l91 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -190 0 1 {name=MCB3
l=0.14u
w=2.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 2260 -220 2260 -250 {}
N 2260 -160 2260 -140 {}
N 2260 -140 2360 -140 {}
N 2360 -140 2360 -250 {}
C {lab_pin.sym} 2300 -190 0 1 {name=l92 lab=TB3}
C {lab_pin.sym} 2260 -190 0 0 {name=l93 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -190 0 0 {name=MCA3
l=0.14u
w=2.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -460 -220 -460 -250 {}
N -460 -160 -460 -140 {}
N -460 -140 -560 -140 {}
N -560 -140 -560 -250 {}
C {lab_pin.sym} -500 -190 0 0 {name=l94 lab=TA3}
C {lab_pin.sym} -460 -190 0 1 {name=l95 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -190 0 1 {name=MCB4
l=0.14u
w=4.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.523e-12 as=1.523e-12 pd=9.64u ps=9.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N 2460 -220 2460 -250 {}
N 2460 -160 2460 -140 {}
N 2460 -140 2560 -140 {}
N 2560 -140 2560 -250 {}
C {lab_pin.sym} 2500 -190 0 1 {name=l96 lab=TB4}
C {lab_pin.sym} 2460 -190 0 0 {name=l97 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 -190 0 0 {name=MCA4
l=0.14u
w=4.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.523e-12 as=1.523e-12 pd=9.64u ps=9.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -660 -220 -660 -250 {}
N -660 -160 -660 -140 {}
N -660 -140 -760 -140 {}
N -760 -140 -760 -250 {}
C {lab_pin.sym} -700 -190 0 0 {name=l98 lab=TA4}
C {lab_pin.sym} -660 -190 0 1 {name=l99 lab=VSS}
N 300 -250 140 -250 {}
N 140 -250 40 -250 {}
N 40 -250 -60 -250 {}
N -60 -250 -160 -250 {}
N -160 -250 -260 -250 {}
N -260 -250 -360 -250 {}
N -360 -250 -460 -250 {}
N -460 -250 -560 -250 {}
N -560 -250 -660 -250 {}
N -660 -250 -760 -250 {}
N 1500 -250 1660 -250 {}
N 1660 -250 1760 -250 {}
N 1760 -250 1860 -250 {}
N 1860 -250 1960 -250 {}
N 1960 -250 2060 -250 {}
N 2060 -250 2160 -250 {}
N 2160 -250 2260 -250 {}
N 2260 -250 2360 -250 {}
N 2360 -250 2460 -250 {}
N 2460 -250 2560 -250 {}
T {MCA0 to MCA4 on DA and MCB0 to MCB4 on DB, W 0.28u L 0.14u, doubled per bit:
the step is no larger than that of the 5-bit trim, with no fixed set loading DA,
and 31 units a side cover over 4 sigma of offset at ss_cold.} -780 -100 0 0 0.2 0.2 {}
T {Tail bias} 1760 -960 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=MB
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 2020 -830 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2020 -800 0 1 {name=l101 lab=VDD}
N 1980 -800 1960 -800 {}
N 1960 -800 1960 -750 {}
N 1960 -750 2020 -750 {}
N 2020 -770 2020 -750 {}
N 2020 -750 2020 -720 {}
N 2020 -720 2020 -700 {}
T {MB W 2u L 0.26u
mirror reference, L as MT} 1740 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 -670 0 0 {name=RB
w=0.5u
l=160u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
hide_texts=true
}
N 2020 -640 2020 -625 {}
N 2020 -625 2020 -610 {}
C {lab_pin.sym} 2020 -625 0 0 {name=l102 lab=NB}
T {RB 0.5u x 160u
82 kohm, 8 uA at tt} 1780 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -580 0 0 {name=MBS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 1980 -580 0 0 {name=l103 lab=EN}
C {lab_pin.sym} 2020 -580 0 1 {name=l104 lab=VSS}
N 2020 -550 2020 -530 {}
C {lab_pin.sym} 2020 -530 0 1 {name=l105 lab=VSS}
T {MBS W 2u L 0.13u
20 mV drop} 2080 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -800 0 0 {name=CB
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
hide_texts=true
}
C {lab_pin.sym} 2200 -830 0 1 {name=l106 lab=VDD}
N 2200 -770 2200 -720 {}
T {CB 18u x 18u
VB steady against
the tail kick} 2160 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -800 0 0 {name=MBU
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
C {lab_pin.sym} 2400 -830 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2360 -800 0 0 {name=l108 lab=EN}
C {lab_pin.sym} 2400 -800 0 1 {name=l109 lab=VDD}
N 2400 -770 2400 -720 {}
T {MBU W 1u L 0.13u
tail off while disabled} 2460 -830 0 0 0.2 0.2 {}
N 2020 -720 2200 -720 {}
N 2200 -720 2400 -720 {}
N 2400 -720 2480 -720 {}
C {lab_pin.sym} 2480 -720 0 1 {name=l110 lab=VB}
T {Strobe and enable} -2900 -1800 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -2700 -1600 0 0 {name=x_sd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_buf_1.sym} -2500 -1600 0 0 {name=x_sr VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2200 -1700 0 0 {name=x_isob VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2020 -1700 0 0 {name=x_iso VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nand2_2.sym} -2400 -1480 0 0 {name=x_strobe VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_2.sym} -2200 -1480 0 0 {name=x_eval VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2200 -1380 0 0 {name=x_enb VDD=VDD VSS=VSS prefix=sg13g2_ }
N -2900 -1600 -2800 -1600 {}
N -2800 -1600 -2740 -1600 {}
N -2800 -1600 -2800 -1720 {}
N -2800 -1720 -2260 -1720 {}
N -2660 -1600 -2600 -1600 {}
N -2600 -1600 -2540 -1600 {}
N -2600 -1600 -2600 -1500 {}
N -2600 -1500 -2460 -1500 {}
C {lab_pin.sym} -2600 -1500 0 0 {name=l120 lab=SD}
N -2460 -1600 -2420 -1600 {}
N -2420 -1600 -2420 -1680 {}
N -2420 -1680 -2260 -1680 {}
C {lab_pin.sym} -2420 -1600 0 1 {name=l121 lab=SR}
N -2140 -1700 -2100 -1700 {}
N -2100 -1700 -2060 -1700 {}
N -2100 -1700 -2100 -1740 {}
C {lab_pin.sym} -2100 -1740 0 1 {name=l122 lab=ISOB}
N -1980 -1700 -1940 -1700 {}
C {lab_pin.sym} -1940 -1700 0 1 {name=l123 lab=ISO}
N -2900 -1460 -2520 -1460 {}
N -2520 -1460 -2460 -1460 {}
N -2520 -1460 -2520 -1380 {}
N -2520 -1380 -2240 -1380 {}
N -2340 -1480 -2290 -1480 {}
N -2290 -1480 -2240 -1480 {}
N -2290 -1480 -2290 -1520 {}
C {lab_pin.sym} -2290 -1520 0 1 {name=l124 lab=RST}
N -2160 -1480 -2120 -1480 {}
C {lab_pin.sym} -2120 -1480 0 1 {name=l125 lab=EVAL}
N -2160 -1380 -2120 -1380 {}
C {lab_pin.sym} -2120 -1380 0 1 {name=l126 lab=ENB}
T {ISO is high from STROBE rising
until two buffers after it falls} -1860 -1720 0 0 0.2 0.2 {}
T {x_sd: the inputs open before evaluation
x_sr: the inputs close after reset} -2380 -1640 0 0 0.2 0.2 {}
T {x_strobe (nand2_2) drives both reset gates,
x_eval (inv_2) the four precharge gates} -2040 -1500 0 0 0.2 0.2 {}
T {Swap control} -2900 -1360 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2700 -1140 0 0 {name=x_swapb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -2500 -1260 0 0 {name=x_st VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2300 -1260 0 0 {name=x_stb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2140 -1260 0 0 {name=x_stx VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -2500 -1100 0 0 {name=x_cr VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2300 -1100 0 0 {name=x_crb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2140 -1100 0 0 {name=x_crx VDD=VDD VSS=VSS prefix=sg13g2_ }
N -2900 -1300 -2780 -1300 {}
N -2780 -1300 -2560 -1300 {}
N -2780 -1300 -2780 -1140 {}
N -2780 -1140 -2740 -1140 {}
N -2660 -1140 -2610 -1140 {}
N -2610 -1140 -2560 -1140 {}
N -2610 -1140 -2610 -1170 {}
C {lab_pin.sym} -2610 -1170 0 1 {name=l127 lab=SWAPB}
C {lab_pin.sym} -2560 -1260 0 0 {name=l128 lab=CRX}
C {lab_pin.sym} -2560 -1220 0 0 {name=l129 lab=ISO}
C {lab_pin.sym} -2560 -1100 0 0 {name=l130 lab=STX}
C {lab_pin.sym} -2560 -1060 0 0 {name=l131 lab=ISO}
N -2440 -1260 -2390 -1260 {}
N -2390 -1260 -2340 -1260 {}
N -2390 -1260 -2390 -1300 {}
C {lab_pin.sym} -2390 -1300 0 1 {name=l132 lab=ST}
N -2260 -1260 -2220 -1260 {}
N -2220 -1260 -2180 -1260 {}
N -2220 -1260 -2220 -1300 {}
C {lab_pin.sym} -2220 -1300 0 1 {name=l133 lab=STB}
N -2100 -1260 -2060 -1260 {}
C {lab_pin.sym} -2060 -1260 0 1 {name=l134 lab=STX}
N -2440 -1100 -2390 -1100 {}
N -2390 -1100 -2340 -1100 {}
N -2390 -1100 -2390 -1140 {}
C {lab_pin.sym} -2390 -1140 0 1 {name=l135 lab=CR}
N -2260 -1100 -2220 -1100 {}
N -2220 -1100 -2180 -1100 {}
N -2220 -1100 -2220 -1140 {}
C {lab_pin.sym} -2220 -1140 0 1 {name=l136 lab=CRB}
N -2100 -1100 -2060 -1100 {}
C {lab_pin.sym} -2060 -1100 0 1 {name=l137 lab=CRX}
T {x_st and x_cr open both paths while ISO is high.
ST waits for CRX and CR for STX, so ST and CR never overlap.} -1960 -1220 0 0 0.2 0.2 {}
T {Input swap} -2900 -980 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -2600 -740 0 0 {name=MSN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -2580 -770 -2580 -900 {}
N -2580 -710 -2580 -580 {}
C {lab_pin.sym} -2620 -740 0 0 {name=l140 lab=ST}
C {lab_pin.sym} -2580 -740 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -2440 -740 2 1 {name=MSP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -2420 -770 -2420 -900 {}
N -2420 -710 -2420 -580 {}
C {lab_pin.sym} -2460 -740 0 0 {name=l142 lab=STB}
C {lab_pin.sym} -2420 -740 0 1 {name=l143 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 -500 2 1 {name=MSN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -2180 -470 -2180 -420 {}
N -2180 -530 -2180 -550 {}
C {lab_pin.sym} -2220 -500 0 0 {name=l144 lab=ST}
C {lab_pin.sym} -2180 -500 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -2040 -500 0 0 {name=MSP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -2020 -470 -2020 -420 {}
N -2020 -530 -2020 -550 {}
C {lab_pin.sym} -2060 -500 0 0 {name=l146 lab=STB}
C {lab_pin.sym} -2020 -500 0 1 {name=l147 lab=VDD}
N -2180 -550 -2100 -550 {}
N -2100 -550 -2020 -550 {}
N -2100 -550 -2100 -760 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 -830 0 0 {name=MSN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -1780 -860 -1780 -900 {}
N -1780 -800 -1780 -760 {}
C {lab_pin.sym} -1820 -830 0 0 {name=l148 lab=CR}
C {lab_pin.sym} -1780 -830 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1640 -830 2 1 {name=MSP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -1620 -860 -1620 -900 {}
N -1620 -800 -1620 -760 {}
C {lab_pin.sym} -1660 -830 0 0 {name=l150 lab=CRB}
C {lab_pin.sym} -1620 -830 0 1 {name=l151 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -500 2 1 {name=MSN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -1380 -530 -1380 -580 {}
N -1380 -470 -1380 -420 {}
C {lab_pin.sym} -1420 -500 0 0 {name=l152 lab=CR}
C {lab_pin.sym} -1380 -500 0 1 {name=l153 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1240 -500 0 0 {name=MSP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
hide_texts=true
}
N -1220 -530 -1220 -580 {}
N -1220 -470 -1220 -420 {}
C {lab_pin.sym} -1260 -500 0 0 {name=l154 lab=CRB}
C {lab_pin.sym} -1220 -500 0 1 {name=l155 lab=VDD}
N -2900 -900 -2580 -900 {}
N -2580 -900 -2420 -900 {}
N -2420 -900 -1780 -900 {}
N -1780 -900 -1620 -900 {}
N -2900 -420 -2180 -420 {}
N -2180 -420 -2020 -420 {}
N -2020 -420 -1380 -420 {}
N -1380 -420 -1220 -420 {}
N -2580 -580 -2420 -580 {}
N -2420 -580 -1380 -580 {}
N -1380 -580 -1220 -580 {}
N -1220 -580 0 -580 {}
N 0 -580 260 -580 {}
N -2100 -760 -1780 -760 {}
N -1780 -760 -1620 -760 {}
N -1620 -760 -800 -760 {}
N -800 -760 -800 -1000 {}
T {MSN1 to MSN4 W 1u, MSP1 to MSP4 W 2u, L 0.13u: GA settles in 25 ns at 0.45 V and ss_cold.
Both pairs are off from STROBE rising until two buffers after it falls,
so the kickback of the latch stays on GA and GB and returns there at reset.} -2900 -360 0 0 0.2 0.2 {}
T {Output latch} 2820 -320 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2900 -200 0 0 {name=x_oa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2900 -40 0 0 {name=x_ob VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 3160 -180 0 0 {name=x_set VDD=VDD VSS=VSS prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3160 -20 0 0 {name=x_reset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2860 -200 0 0 {name=l160 lab=OA}
C {lab_pin.sym} 2860 -40 0 0 {name=l161 lab=OB}
N 2940 -200 3000 -200 {}
N 3000 -200 3000 -220 {}
N 3000 -220 3100 -220 {}
C {lab_pin.sym} 3000 -220 0 0 {name=l162 lab=XA}
N 2940 -40 3050 -40 {}
N 3050 -40 3100 -40 {}
N 3050 -40 3050 -70 {}
C {lab_pin.sym} 3050 -70 0 1 {name=l163 lab=XB}
C {lab_pin.sym} 3100 -140 0 0 {name=l164 lab=ENB}
N 3220 -20 3260 -20 {}
N 3260 -20 3260 -100 {}
N 3260 -100 3030 -100 {}
N 3030 -100 3030 -180 {}
N 3030 -180 3100 -180 {}
C {lab_pin.sym} 3260 -20 0 1 {name=l165 lab=QB}
N 3220 -180 3320 -180 {}
N 3320 -180 3480 -180 {}
N 3320 -180 3320 60 {}
N 3320 60 3060 60 {}
N 3060 60 3060 0 {}
N 3060 0 3100 0 {}
T {x_oa and x_ob keep
the loads on OA and OB equal} 2820 40 0 0 0.2 0.2 {}
T {Estimated wire loads} 1100 380 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 1100 500 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1240 500 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1380 500 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1520 500 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1660 500 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1940 500 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2080 500 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2220 500 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
N 1100 470 1100 440 {}
N 1240 470 1240 440 {}
N 1380 470 1380 440 {}
N 1520 470 1520 440 {}
N 1660 470 1660 440 {}
N 1800 470 1800 440 {}
N 1940 470 1940 440 {}
N 2080 470 2080 440 {}
N 2220 470 2220 440 {}
C {lab_pin.sym} 1100 440 0 1 {name=l170 lab=GA}
C {lab_pin.sym} 1240 440 0 1 {name=l171 lab=GB}
C {lab_pin.sym} 1380 440 0 1 {name=l172 lab=DA}
C {lab_pin.sym} 1520 440 0 1 {name=l173 lab=DB}
C {lab_pin.sym} 1660 440 0 1 {name=l174 lab=SA}
C {lab_pin.sym} 1800 440 0 1 {name=l175 lab=SB}
C {lab_pin.sym} 1940 440 0 1 {name=l176 lab=OA}
C {lab_pin.sym} 2080 440 0 1 {name=l177 lab=OB}
C {lab_pin.sym} 2220 440 0 1 {name=l178 lab=TAIL}
N 1100 530 1100 550 {}
N 1240 530 1240 550 {}
N 1380 530 1380 550 {}
N 1520 530 1520 550 {}
N 1660 530 1660 550 {}
N 1800 530 1800 550 {}
N 1940 530 1940 550 {}
N 2080 530 2080 550 {}
N 2220 530 2220 550 {}
C {lab_pin.sym} 1100 550 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 1240 550 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1380 550 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1520 550 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1660 550 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 1800 550 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1940 550 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2080 550 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 2220 550 0 1 {name=l188 lab=VSS}
T {Route estimates, since the comparator has no layout yet} 1100 600 0 0 0.2 0.2 {}
