AMPCAL model: S11, gain and NF at 2.44 GHz over the 16 codes, receive state
.include {card}
.temp {temp}
vs src 0 dc 0 ac 2
rs src port 50 noisy=0
nlna port out c0 c1 c2 c3 0 0 0 0 det ampcal_fit
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

.control
pre_osdi {osdi}
let code = 0
let bit = 0
let value = 0
while code lt 16
  let bit = code - 2 * floor(code / 2)
  alter vc0 dc = $&bit
  let bit = floor(code / 2) - 2 * floor(code / 4)
  alter vc1 dc = $&bit
  let bit = floor(code / 4) - 2 * floor(code / 8)
  alter vc2 dc = $&bit
  let bit = floor(code / 8)
  alter vc3 dc = $&bit
  ac lin 1 2.44e9 2.44e9
  let value = db(v(port) - 1)
  echo "model_s11_db_$&code = $&value"
  let value = db(v(out))
  echo "model_gain_db_$&code = $&value"
  destroy
  noise v(out) vs lin 1 2.44e9 2.44e9
  let value = 10 * log10(1 + inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
  echo "model_nf_db_$&code = $&value"
  destroy
  let code = code + 1
end
.endc
.end
