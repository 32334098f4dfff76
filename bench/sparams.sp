AMPCAL sparams: two-port S-parameters from 0.1 to 10 GHz over the 16 codes
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param b0=0 b1=0 b2=0 b3=0

* Ports: the 50 ohm source ahead of Lg, and the mixer input behind a DC block
vp1 port 0 dc 0 ac 1 portnum=1 z0=50
xin port rfin vdd 0 input_network
xdut rfin srcn out c0 c1 c2 c3 0 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 cmp det vdd 0 ampcal_analog
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
cblock out p2 100p
vp2 p2 0 dc 0 ac 1 portnum=2 z0=50
vdd vdd 0 {vdd}
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}

.control
set wr_singlescale
set wr_vecnames
let code = 0
while code lt 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  sp dec 40 0.1e9 10e9
  wrdata sparams_$&code s_1_1 s_2_1 s_1_2 s_2_2
  destroy
  let code = code + 1
end
echo "codes_written = 16"
.endc
.end
