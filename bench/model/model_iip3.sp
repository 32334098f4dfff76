AMPCAL model: two-tone IIP3 at one code, tones 10 MHz apart around 2.44 GHz
.include {card}
.temp {temp}
.param amp={amplitude}
vs1 src1 0 dc 0 sin(0 {{amp}} 2.435e9)
vs2 src src1 dc 0 sin(0 {{amp}} 2.445e9)
rs src port 50
nlna port out c0 c1 c2 c3 0 0 0 0 det ampcal_fit
vc0 c0 0 {b0}
vc1 c1 0 {b1}
vc2 c2 0 {b2}
vc3 c3 0 {b3}

.control
pre_osdi {osdi}
save v(out)
tran 2p 300n 0 2p
linearize v(out)
wrdata iip3.txt v(out)
.endc
.end
