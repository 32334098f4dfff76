v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -3800 -400 0 0 {name=p1 lab=INA}
C {ipin.sym} -3800 -360 0 0 {name=p2 lab=INB}
C {ipin.sym} -3800 -320 0 0 {name=p3 lab=STROBE}
C {ipin.sym} -3800 -280 0 0 {name=p4 lab=SWAP}
C {ipin.sym} -3800 -240 0 0 {name=p5 lab=TRIM0}
C {ipin.sym} -3800 -200 0 0 {name=p6 lab=TRIM1}
C {ipin.sym} -3800 -160 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -3800 -120 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -3800 -80 0 0 {name=p9 lab=TRIM4}
C {ipin.sym} -3800 -40 0 0 {name=p10 lab=TRIM5}
C {ipin.sym} -3800 0 0 0 {name=p11 lab=EN}
C {opin.sym} -3800 40 0 0 {name=p12 lab=OUT}
C {iopin.sym} -3800 80 0 0 {name=p13 lab=VDD}
C {iopin.sym} -3800 120 0 0 {name=p14 lab=VSS}
T {comparator (written by comparator.py from comparator_devices.py, do not edit by hand)} -3600 -700 0 0 0.6 0.6 {}
T {The tail stays on through reset, so the input pair and its gate charge are settled when STROBE rises.} 0 -320 0 0 0.25 0.25 {}
T {ST and CR never overlap, so INA and INB are never joined through GA or GB.} -3000 1650 0 0 0.25 0.25 {}
T {Both are off from STROBE rising until two buffers after it falls, so the kickback of the latch stays on GA and GB and returns there at reset.} -3000 1700 0 0 0.25 0.25 {}
T {Codes 32 to 63 switch units onto DB and codes 0 to 31 onto DA, so the threshold rises with the code. Codes 31 and 32 both leave every unit off.} 0 2050 0 0 0.25 0.25 {}
T {Preamplifier} 0 -150 0 0 0.35 0.35 {}
T {Latch} 0 500 0 0 0.35 0.35 {}
T {Offset trim} 0 1400 0 0 0.35 0.35 {}
T {Tail bias} 4600 -150 0 0 0.35 0.35 {}
T {Strobe and enable} -3000 -150 0 0 0.35 0.35 {}
T {Input swap} -3000 450 0 0 0.35 0.35 {}
T {Output latch} 4600 750 0 0 0.35 0.35 {}
T {Estimated wire loads} 4600 1450 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MT
l=0.26u
w=48u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=9.12e-12 as=1.092e-11 pd=51.04u ps=63.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l2 lab=VB}
C {lab_pin.sym} 620 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l4 lab=VDD}
T {W 48u: 24 times MB, 160 uA at tt} 660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M1
l=0.26u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=4.56e-12 as=6.36e-12 pd=25.52u ps=38.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 280 0 0 {name=l5 lab=DA}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=GA}
C {lab_pin.sym} 20 220 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 20 250 0 0 {name=l8 lab=TAIL}
T {W 24u L 0.26u: 1.3 mV offset sigma, half the gate area so a swap shares less} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M2
l=0.26u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=4.56e-12 as=6.36e-12 pd=25.52u ps=38.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 280 0 0 {name=l9 lab=DB}
C {lab_pin.sym} 1180 250 0 0 {name=l10 lab=GB}
C {lab_pin.sym} 1220 220 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 1220 250 0 0 {name=l12 lab=TAIL}
T {W 24u L 0.26u: matched to M1} 1260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=MR1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2220 220 0 0 {name=l13 lab=DA}
C {lab_pin.sym} 2180 250 0 0 {name=l14 lab=RST}
C {lab_pin.sym} 2220 280 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 2220 250 0 0 {name=l16 lab=VSS}
T {W 4u: sinks the tail current in reset with 15 mV left} 2260 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=MR2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.36e-12 as=1.36e-12 pd=8.68u ps=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3020 220 0 0 {name=l17 lab=DB}
C {lab_pin.sym} 2980 250 0 0 {name=l18 lab=RST}
C {lab_pin.sym} 3020 280 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 3020 250 0 0 {name=l20 lab=VSS}
T {W 4u: matched to MR1} 3060 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M3
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.8e-13 as=6.8e-13 pd=2.76u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 680 0 0 {name=l21 lab=OA}
C {lab_pin.sym} -20 650 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 20 620 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 20 650 0 0 {name=l24 lab=VDD}
T {W 2u: fast regeneration, 0.03 of its offset reaches the input} 60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 650 0 0 {name=M4
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.8e-13 as=6.8e-13 pd=2.76u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 680 0 0 {name=l25 lab=OB}
C {lab_pin.sym} 1180 650 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 1220 620 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 650 0 0 {name=l28 lab=VDD}
T {W 2u: matched to M3} 1260 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M5
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.8e-13 as=6.8e-13 pd=2.76u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 870 0 0 {name=l29 lab=OA}
C {lab_pin.sym} -20 900 0 0 {name=l30 lab=OB}
C {lab_pin.sym} 20 930 0 0 {name=l31 lab=SA}
C {lab_pin.sym} 20 900 0 0 {name=l32 lab=VSS}
T {L 0.3u: 0.5 mV sigma at the input, 1.7 ns at ss_cold} 60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M6
l=0.3u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.8e-13 as=6.8e-13 pd=2.76u ps=5.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 870 0 0 {name=l33 lab=OB}
C {lab_pin.sym} 1180 900 0 0 {name=l34 lab=OA}
C {lab_pin.sym} 1220 930 0 0 {name=l35 lab=SB}
C {lab_pin.sym} 1220 900 0 0 {name=l36 lab=VSS}
T {L 0.3u: matched to M5} 1260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MIA
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52e-12 as=2.72e-12 pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 1120 0 0 {name=l37 lab=SA}
C {lab_pin.sym} -20 1150 0 0 {name=l38 lab=DA}
C {lab_pin.sym} 20 1180 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 1150 0 0 {name=l40 lab=VSS}
T {W 8u L 1u: 1.9 mV sigma, divided by a preamplifier gain of 4.5} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1150 0 0 {name=MIB
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.52e-12 as=2.72e-12 pd=8.76u ps=17.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 1120 0 0 {name=l41 lab=SB}
C {lab_pin.sym} 1180 1150 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 1220 1180 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 1150 0 0 {name=l44 lab=VSS}
T {W 8u L 1u: matched to MIA} 1260 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 650 0 0 {name=MRP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2220 680 0 0 {name=l45 lab=OA}
C {lab_pin.sym} 2180 650 0 0 {name=l46 lab=EVAL}
C {lab_pin.sym} 2220 620 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2220 650 0 0 {name=l48 lab=VDD}
T {W 1u: precharge well inside the reset phase} 2260 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 650 0 0 {name=MRP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3020 680 0 0 {name=l49 lab=OB}
C {lab_pin.sym} 2980 650 0 0 {name=l50 lab=EVAL}
C {lab_pin.sym} 3020 620 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 3020 650 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MRP3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2220 930 0 0 {name=l53 lab=SA}
C {lab_pin.sym} 2180 900 0 0 {name=l54 lab=EVAL}
C {lab_pin.sym} 2220 870 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2220 900 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 900 0 0 {name=MRP4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3020 930 0 0 {name=l57 lab=SB}
C {lab_pin.sym} 2980 900 0 0 {name=l58 lab=EVAL}
C {lab_pin.sym} 3020 870 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 3020 900 0 0 {name=l60 lab=VDD}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 0 1450 0 0 {name=x_tb0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1430 0 0 {name=l61 lab=TRIM5}
C {lab_pin.sym} -60 1470 0 0 {name=l62 lab=TRIM0}
C {lab_pin.sym} 60 1450 0 0 {name=l63 lab=TB0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1900 0 0 {name=x_ta0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -60 1880 0 0 {name=l64 lab=TRIM5}
C {lab_pin.sym} -60 1920 0 0 {name=l65 lab=TRIM0}
C {lab_pin.sym} 60 1900 0 0 {name=l66 lab=TA0}
T {DA takes 31 - code below code 32} 60 1850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 800 1450 0 0 {name=x_tb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 1430 0 0 {name=l67 lab=TRIM5}
C {lab_pin.sym} 740 1470 0 0 {name=l68 lab=TRIM1}
C {lab_pin.sym} 860 1450 0 0 {name=l69 lab=TB1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 1900 0 0 {name=x_ta1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 740 1880 0 0 {name=l70 lab=TRIM5}
C {lab_pin.sym} 740 1920 0 0 {name=l71 lab=TRIM1}
C {lab_pin.sym} 860 1900 0 0 {name=l72 lab=TA1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 1450 0 0 {name=x_tb2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 1430 0 0 {name=l73 lab=TRIM5}
C {lab_pin.sym} 1540 1470 0 0 {name=l74 lab=TRIM2}
C {lab_pin.sym} 1660 1450 0 0 {name=l75 lab=TB2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 1900 0 0 {name=x_ta2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1540 1880 0 0 {name=l76 lab=TRIM5}
C {lab_pin.sym} 1540 1920 0 0 {name=l77 lab=TRIM2}
C {lab_pin.sym} 1660 1900 0 0 {name=l78 lab=TA2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2400 1450 0 0 {name=x_tb3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 1430 0 0 {name=l79 lab=TRIM5}
C {lab_pin.sym} 2340 1470 0 0 {name=l80 lab=TRIM3}
C {lab_pin.sym} 2460 1450 0 0 {name=l81 lab=TB3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2400 1900 0 0 {name=x_ta3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2340 1880 0 0 {name=l82 lab=TRIM5}
C {lab_pin.sym} 2340 1920 0 0 {name=l83 lab=TRIM3}
C {lab_pin.sym} 2460 1900 0 0 {name=l84 lab=TA3}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3200 1450 0 0 {name=x_tb4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 1430 0 0 {name=l85 lab=TRIM5}
C {lab_pin.sym} 3140 1470 0 0 {name=l86 lab=TRIM4}
C {lab_pin.sym} 3260 1450 0 0 {name=l87 lab=TB4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 3200 1900 0 0 {name=x_ta4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 3140 1880 0 0 {name=l88 lab=TRIM5}
C {lab_pin.sym} 3140 1920 0 0 {name=l89 lab=TRIM4}
C {lab_pin.sym} 3260 1900 0 0 {name=l90 lab=TA4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1650 0 0 {name=MCB0
l=0.14u
w=0.28u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=9.52e-14 as=9.52e-14 pd=1.24u ps=1.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 1620 0 0 {name=l91 lab=DB}
C {lab_pin.sym} -20 1650 0 0 {name=l92 lab=TB0}
C {lab_pin.sym} 20 1680 0 0 {name=l93 lab=DB}
C {lab_pin.sym} 20 1650 0 0 {name=l94 lab=VSS}
T {W 0.28u L 0.14u: step no larger than the 5-bit trim's, with no fixed set loading DA} 60 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MCA0
l=0.14u
w=0.28u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=9.52e-14 as=9.52e-14 pd=1.24u ps=1.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 2070 0 0 {name=l95 lab=DA}
C {lab_pin.sym} -20 2100 0 0 {name=l96 lab=TA0}
C {lab_pin.sym} 20 2130 0 0 {name=l97 lab=DA}
C {lab_pin.sym} 20 2100 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1650 0 0 {name=MCB1
l=0.14u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.904e-13 as=1.904e-13 pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 820 1620 0 0 {name=l99 lab=DB}
C {lab_pin.sym} 780 1650 0 0 {name=l100 lab=TB1}
C {lab_pin.sym} 820 1680 0 0 {name=l101 lab=DB}
C {lab_pin.sym} 820 1650 0 0 {name=l102 lab=VSS}
T {31 units a side: over 4 sigma of offset at ss_cold} 860 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MCA1
l=0.14u
w=0.56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.904e-13 as=1.904e-13 pd=1.8u ps=1.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 820 2070 0 0 {name=l103 lab=DA}
C {lab_pin.sym} 780 2100 0 0 {name=l104 lab=TA1}
C {lab_pin.sym} 820 2130 0 0 {name=l105 lab=DA}
C {lab_pin.sym} 820 2100 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1650 0 0 {name=MCB2
l=0.14u
w=1.12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1620 1620 0 0 {name=l107 lab=DB}
C {lab_pin.sym} 1580 1650 0 0 {name=l108 lab=TB2}
C {lab_pin.sym} 1620 1680 0 0 {name=l109 lab=DB}
C {lab_pin.sym} 1620 1650 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MCA2
l=0.14u
w=1.12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.808e-13 as=3.808e-13 pd=2.92u ps=2.92u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1620 2070 0 0 {name=l111 lab=DA}
C {lab_pin.sym} 1580 2100 0 0 {name=l112 lab=TA2}
C {lab_pin.sym} 1620 2130 0 0 {name=l113 lab=DA}
C {lab_pin.sym} 1620 2100 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1650 0 0 {name=MCB3
l=0.14u
w=2.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2420 1620 0 0 {name=l115 lab=DB}
C {lab_pin.sym} 2380 1650 0 0 {name=l116 lab=TB3}
C {lab_pin.sym} 2420 1680 0 0 {name=l117 lab=DB}
C {lab_pin.sym} 2420 1650 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=MCA3
l=0.14u
w=2.24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=7.616e-13 as=7.616e-13 pd=5.16u ps=5.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2420 2070 0 0 {name=l119 lab=DA}
C {lab_pin.sym} 2380 2100 0 0 {name=l120 lab=TA3}
C {lab_pin.sym} 2420 2130 0 0 {name=l121 lab=DA}
C {lab_pin.sym} 2420 2100 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1650 0 0 {name=MCB4
l=0.14u
w=4.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.523e-12 as=1.523e-12 pd=9.64u ps=9.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3220 1620 0 0 {name=l123 lab=DB}
C {lab_pin.sym} 3180 1650 0 0 {name=l124 lab=TB4}
C {lab_pin.sym} 3220 1680 0 0 {name=l125 lab=DB}
C {lab_pin.sym} 3220 1650 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 2100 0 0 {name=MCA4
l=0.14u
w=4.48u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=1.523e-12 as=1.523e-12 pd=9.64u ps=9.64u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 3220 2070 0 0 {name=l127 lab=DA}
C {lab_pin.sym} 3180 2100 0 0 {name=l128 lab=TA4}
C {lab_pin.sym} 3220 2130 0 0 {name=l129 lab=DA}
C {lab_pin.sym} 3220 2100 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MB
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 4620 30 0 0 {name=l131 lab=VB}
C {lab_pin.sym} 4580 0 0 0 {name=l132 lab=VB}
C {lab_pin.sym} 4620 -30 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 4620 0 0 0 {name=l134 lab=VDD}
T {W 2u: mirror reference, L as MT} 4660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4640 200 0 0 {name=RB
w=0.5u
l=160u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 4640 170 0 0 {name=l135 lab=VB}
C {lab_pin.sym} 4640 230 0 0 {name=l136 lab=NB}
T {L 160u: 82 kohm, 8 uA at tt} 4700 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 400 0 0 {name=MBS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 4620 370 0 0 {name=l137 lab=NB}
C {lab_pin.sym} 4580 400 0 0 {name=l138 lab=EN}
C {lab_pin.sym} 4620 430 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 4620 400 0 0 {name=l140 lab=VSS}
T {W 2u: 20 mV drop} 4660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5400 200 0 0 {name=CB
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X}
C {lab_pin.sym} 5400 170 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 5400 230 0 0 {name=l142 lab=VB}
T {18u x 18u: VB steady against the tail kick} 5460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 450 0 0 {name=MBU
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 5420 480 0 0 {name=l143 lab=VB}
C {lab_pin.sym} 5380 450 0 0 {name=l144 lab=EN}
C {lab_pin.sym} 5420 420 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 5420 450 0 0 {name=l146 lab=VDD}
T {W 1u: tail off while disabled} 5460 400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -3000 -100 0 0 {name=x_sd VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -3040 -100 0 0 {name=l147 lab=STROBE}
C {lab_pin.sym} -2960 -100 0 0 {name=l148 lab=SD}
T {the inputs open before evaluation} -2940 -150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -2400 -100 0 0 {name=x_sr VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -2440 -100 0 0 {name=l149 lab=SD}
C {lab_pin.sym} -2360 -100 0 0 {name=l150 lab=SR}
T {the inputs close after reset} -2340 -150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -2100 250 0 0 {name=x_isob VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -2160 230 0 0 {name=l151 lab=STROBE}
C {lab_pin.sym} -2160 270 0 0 {name=l152 lab=SR}
C {lab_pin.sym} -2040 250 0 0 {name=l153 lab=ISOB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1800 250 0 0 {name=x_iso VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1840 250 0 0 {name=l154 lab=ISOB}
C {lab_pin.sym} -1760 250 0 0 {name=l155 lab=ISO}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} -3000 50 0 0 {name=x_strobe VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -3060 30 0 0 {name=l156 lab=SD}
C {lab_pin.sym} -3060 70 0 0 {name=l157 lab=EN}
C {lab_pin.sym} -2940 50 0 0 {name=l158 lab=RST}
T {x2: drives both reset gates} -2940 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -2400 50 0 0 {name=x_eval VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -2440 50 0 0 {name=l159 lab=RST}
C {lab_pin.sym} -2360 50 0 0 {name=l160 lab=EVAL}
T {x2: drives four precharge gates} -2340 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2400 250 0 0 {name=x_enb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -2440 250 0 0 {name=l161 lab=EN}
C {lab_pin.sym} -2360 250 0 0 {name=l162 lab=ENB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -3000 600 0 0 {name=x_swapb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -3040 600 0 0 {name=l163 lab=SWAP}
C {lab_pin.sym} -2960 600 0 0 {name=l164 lab=SWAPB}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -2500 750 0 0 {name=x_st VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -2560 710 0 0 {name=l165 lab=SWAP}
C {lab_pin.sym} -2560 750 0 0 {name=l166 lab=CRX}
C {lab_pin.sym} -2560 790 0 0 {name=l167 lab=ISO}
C {lab_pin.sym} -2440 750 0 0 {name=l168 lab=ST}
T {both paths open while ISO is high} -2440 700 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2000 750 0 0 {name=x_stb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -2040 750 0 0 {name=l169 lab=ST}
C {lab_pin.sym} -1960 750 0 0 {name=l170 lab=STB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1500 750 0 0 {name=x_stx VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1540 750 0 0 {name=l171 lab=STB}
C {lab_pin.sym} -1460 750 0 0 {name=l172 lab=STX}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} -2500 950 0 0 {name=x_cr VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -2560 910 0 0 {name=l173 lab=SWAPB}
C {lab_pin.sym} -2560 950 0 0 {name=l174 lab=STX}
C {lab_pin.sym} -2560 990 0 0 {name=l175 lab=ISO}
C {lab_pin.sym} -2440 950 0 0 {name=l176 lab=CR}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -2000 950 0 0 {name=x_crb VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -2040 950 0 0 {name=l177 lab=CR}
C {lab_pin.sym} -1960 950 0 0 {name=l178 lab=CRB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1500 950 0 0 {name=x_crx VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -1540 950 0 0 {name=l179 lab=CRB}
C {lab_pin.sym} -1460 950 0 0 {name=l180 lab=CRX}
C {sg13g2_pr/sg13_lv_nmos.sym} -3000 1250 0 0 {name=MSN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -2980 1220 0 0 {name=l181 lab=INA}
C {lab_pin.sym} -3020 1250 0 0 {name=l182 lab=ST}
C {lab_pin.sym} -2980 1280 0 0 {name=l183 lab=GA}
C {lab_pin.sym} -2980 1250 0 0 {name=l184 lab=VSS}
T {W 1u and 2u: GA settles in 25 ns at 0.45 V and ss_cold} -2940 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -3000 1500 0 0 {name=MSP1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -2980 1530 0 0 {name=l185 lab=INA}
C {lab_pin.sym} -3020 1500 0 0 {name=l186 lab=STB}
C {lab_pin.sym} -2980 1470 0 0 {name=l187 lab=GA}
C {lab_pin.sym} -2980 1500 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -2300 1250 0 0 {name=MSN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -2280 1220 0 0 {name=l189 lab=INB}
C {lab_pin.sym} -2320 1250 0 0 {name=l190 lab=ST}
C {lab_pin.sym} -2280 1280 0 0 {name=l191 lab=GB}
C {lab_pin.sym} -2280 1250 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -2300 1500 0 0 {name=MSP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -2280 1530 0 0 {name=l193 lab=INB}
C {lab_pin.sym} -2320 1500 0 0 {name=l194 lab=STB}
C {lab_pin.sym} -2280 1470 0 0 {name=l195 lab=GB}
C {lab_pin.sym} -2280 1500 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 1250 0 0 {name=MSN3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -1580 1220 0 0 {name=l197 lab=INA}
C {lab_pin.sym} -1620 1250 0 0 {name=l198 lab=CR}
C {lab_pin.sym} -1580 1280 0 0 {name=l199 lab=GB}
C {lab_pin.sym} -1580 1250 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 1500 0 0 {name=MSP3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -1580 1530 0 0 {name=l201 lab=INA}
C {lab_pin.sym} -1620 1500 0 0 {name=l202 lab=CRB}
C {lab_pin.sym} -1580 1470 0 0 {name=l203 lab=GB}
C {lab_pin.sym} -1580 1500 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1250 0 0 {name=MSN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
ad=3.4e-13 as=3.4e-13 pd=2.68u ps=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -880 1220 0 0 {name=l205 lab=INB}
C {lab_pin.sym} -920 1250 0 0 {name=l206 lab=CR}
C {lab_pin.sym} -880 1280 0 0 {name=l207 lab=GA}
C {lab_pin.sym} -880 1250 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1500 0 0 {name=MSP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} -880 1530 0 0 {name=l209 lab=INB}
C {lab_pin.sym} -920 1500 0 0 {name=l210 lab=CRB}
C {lab_pin.sym} -880 1470 0 0 {name=l211 lab=GA}
C {lab_pin.sym} -880 1500 0 0 {name=l212 lab=VDD}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 900 0 0 {name=x_oa VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4560 900 0 0 {name=l213 lab=OA}
C {lab_pin.sym} 4640 900 0 0 {name=l214 lab=XA}
T {equal loads on OA and OB} 4660 850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4600 1100 0 0 {name=x_ob VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 4560 1100 0 0 {name=l215 lab=OB}
C {lab_pin.sym} 4640 1100 0 0 {name=l216 lab=XB}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 5200 950 0 0 {name=x_set VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5140 910 0 0 {name=l217 lab=XA}
C {lab_pin.sym} 5140 950 0 0 {name=l218 lab=QB}
C {lab_pin.sym} 5140 990 0 0 {name=l219 lab=ENB}
C {lab_pin.sym} 5260 950 0 0 {name=l220 lab=OUT}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 5200 1200 0 0 {name=x_reset VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 5140 1180 0 0 {name=l221 lab=XB}
C {lab_pin.sym} 5140 1220 0 0 {name=l222 lab=OUT}
C {lab_pin.sym} 5260 1200 0 0 {name=l223 lab=QB}
C {sg13g2_pr/cap_cpara.sym} 4600 1600 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4600 1570 0 0 {name=l224 lab=GA}
C {lab_pin.sym} 4600 1630 0 0 {name=l225 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4840 1600 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4840 1570 0 0 {name=l226 lab=GB}
C {lab_pin.sym} 4840 1630 0 0 {name=l227 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5080 1600 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5080 1570 0 0 {name=l228 lab=DA}
C {lab_pin.sym} 5080 1630 0 0 {name=l229 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5320 1600 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5320 1570 0 0 {name=l230 lab=DB}
C {lab_pin.sym} 5320 1630 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5560 1600 0 0 {name=CW5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5560 1570 0 0 {name=l232 lab=SA}
C {lab_pin.sym} 5560 1630 0 0 {name=l233 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5800 1600 0 0 {name=CW6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5800 1570 0 0 {name=l234 lab=SB}
C {lab_pin.sym} 5800 1630 0 0 {name=l235 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6040 1600 0 0 {name=CW7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6040 1570 0 0 {name=l236 lab=OA}
C {lab_pin.sym} 6040 1630 0 0 {name=l237 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6280 1600 0 0 {name=CW8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 6280 1570 0 0 {name=l238 lab=OB}
C {lab_pin.sym} 6280 1630 0 0 {name=l239 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 6520 1600 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 6520 1570 0 0 {name=l240 lab=TAIL}
C {lab_pin.sym} 6520 1630 0 0 {name=l241 lab=VSS}
