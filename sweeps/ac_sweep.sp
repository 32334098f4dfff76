AMPCAL gain, NF and S11 against frequency at the S11-minimum code
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param b0=0 b1=0 b2=0 b3=0 den=0

* Port, input network, IP, loads
vs src 0 dc 0 ac 2
rs src port 50 noisy=0
xin port rfin vdd 0 input_network
xdut rfin srcn out c0 c1 c2 c3 0 den 0 vdd vdd 0 0 0 0 0 0 0 0 0 cmp det vdd 0 ampcal_analog
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vdd vdd 0 {vdd}
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}

.control
let kboltz = 1.380649e-23
let s11 = vector(16)
let freq_ghz = vector(81)
let gain = vector(81)
let nf = vector(81)
let match = vector(81)

* Find the S11 minimum at 2.44 GHz with the detector on, as the ac bench does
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
  alterparam den = 1
  reset
  ac lin 1 2.44e9 2.44e9
  let s11[code] = db(v(port) - 1)
  destroy
  let code = code + 1
end
let best = 0
let code = 1
while code lt 16
  if s11[code] lt s11[best]
    let best = code
  end
  let code = code + 1
end
echo "sweep_code = $&best"

* Sweep the receive state at that code, 1.44 to 3.44 GHz in 25 MHz steps
let bit0 = best - 2 * floor(best / 2)
let bit1 = floor(best / 2) - 2 * floor(best / 4)
let bit2 = floor(best / 4) - 2 * floor(best / 8)
let bit3 = floor(best / 8)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
alterparam den = 0
reset
ac lin 81 1.44e9 3.44e9
let ftmp = real(frequency) / 1e9
let gtmp = db(v(out))
let stmp = db(v(port) - 1)
let index = 0
while index lt 81
  let freq_ghz[index] = ftmp[index]
  let gain[index] = gtmp[index]
  let match[index] = stmp[index]
  let index = index + 1
end
noise v(out) vs lin 81 1.44e9 3.44e9
* Read the spectra, which noise puts in the plot before the integrated one
setplot previous
let ntmp = 10 * log10(1 + inoise_spectrum * inoise_spectrum / (4 * kboltz * 290 * 50))
let index = 0
while index lt 81
  let nf[index] = ntmp[index]
  let index = index + 1
end

* Report one line per frequency
let index = 0
while index lt 81
  let f_now = freq_ghz[index]
  let gain_now = gain[index]
  let nf_now = nf[index]
  let s11_now = match[index]
  echo "freq_ghz $&f_now gain_db $&gain_now nf_db $&nf_now s11_db $&s11_now"
  let index = index + 1
end
.endc
.end
