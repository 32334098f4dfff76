* AMPCAL bench parts

* Off-chip Lg (Q 30) and the pad: bondpad, 2 kV ESD pair, plate estimate
.subckt input_network PORT RFIN VDD VSS lg=9.8n cplate=30f
.param rlg={6.283185*2.44e9*lg/30}
lg PORT lgq {lg}
rlg lgq RFIN {rlg}
xpad RFIN bondpad size=80u shape=0 padtype=0
xesdp VDD RFIN VSS diodevdd_2kv
xesdn VDD RFIN VSS diodevss_2kv
cplate RFIN VSS {cplate}
.ends input_network

* Source degeneration Ls (Q 10)
.subckt source_inductor SRC VSS ls=2.2n
.param rls={6.283185*2.44e9*ls/10}
ls SRC lsq {ls}
rls lsq VSS {rls}
.ends source_inductor

* Load tank Ld (Q 10) with Rd
.subckt load_tank OUT VDD ld=4n rd=300
.param rld={6.283185*2.44e9*ld/10}
ld VDD ldq {ld}
rld ldq OUT {rld}
rd VDD OUT {rd}
.ends load_tank

* Mixer transconductor with its own bias and supply
.subckt mixer_input IN VSS
cc IN mg 1p
rb mg mb 20k
vb mb VSS 0.5
xm md mg VSS VSS sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.8e-12 as=4.4e-12 pd=23.8u ps=28.4u
rl vm md 500
vm vm VSS 1.25
.ends mixer_input

* 20 MHz clock through a kit buffer, 0.5 ns edges
.subckt clock_source CLK VDD VSS delay=0
vclk raw VSS pulse(0 {vdd} {delay} 0.5n 0.5n 24.5n 50n)
xbuf CLK raw VDD VSS sg13g2_buf_2
.ends clock_source
