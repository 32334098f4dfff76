AMPCAL model check: whole path as transistors, S11 and gain at 2.44 GHz over the 16 codes, receive state
.include {header}
.include {netlist}
.include {root}/spice/ampcal.spice
.include {root}/spice/bench_parts.spice

* Port, input network, IP with the detector off, loads
vs src 0 dc 0 ac 2
rs src port 50
xin port rfin vdd 0 input_network
xdut rfin srcn out c0 c1 c2 c3 0 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 cmp det vdd 0 ampcal_analog
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vdd vdd 0 {{vdd}}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

.control
let code = 0
let bit = 0
let value = 0
while code lt 16
  let bit = (code - 2 * floor(code / 2)) * {vdd}
  alter vc0 dc = $&bit
  let bit = (floor(code / 2) - 2 * floor(code / 4)) * {vdd}
  alter vc1 dc = $&bit
  let bit = (floor(code / 4) - 2 * floor(code / 8)) * {vdd}
  alter vc2 dc = $&bit
  let bit = floor(code / 8) * {vdd}
  alter vc3 dc = $&bit
  ac lin 1 2.44e9 2.44e9
  let value = db(v(port) - 1)
  echo "path_s11_db_$&code = $&value"
  let value = db(v(out))
  echo "path_gain_db_$&code = $&value"
  destroy
  let code = code + 1
end
.endc
.end
