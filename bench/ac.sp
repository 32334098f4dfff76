AMPCAL ac: S11, gain, NF and detector drive at 2.44 GHz over the 16 codes
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param b0=0 b1=0 b2=0 b3=0 den=0
.param rs=50 plate=30f

* Port, input network, IP, loads
vs src 0 dc 0 ac 2
rs src port {rs} noisy=0
xin port rfin vdd 0 input_network cplate={plate}
xdut rfin srcn out c0 c1 c2 c3 0 den 0 vdd vdd 0 0 0 0 0 0 0 0 0 cmp det vdd 0 ampcal_analog
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vdd vdd 0 {vdd}
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}

* Bank alone, gate at its operating level, for Cext per code
xbank bg 0 c0 c1 c2 c3 vdd 0 cap_bank
vbg bg 0 dc 0.6 ac 1

.control
let kboltz = 1.380649e-23
let s11 = vector(16)
let gain = vector(16)
let nf = vector(16)
let drive = vector(16)
let cext = vector(16)
let s11p = vector(16)
let drivep = vector(16)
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

  * Calibration state: detector on, for its drive
  alterparam den = 1
  reset
  ac lin 1 2.44e9 2.44e9
  let s11[code] = db(v(port) - 1)
  let drive[code] = mag(v(xdut.xdet.g))
  let cext[code] = imag(-i(vbg)) / (2 * pi * 2.44e9)

  * Receive state: detector off
  alterparam den = 0
  reset
  ac lin 1 2.44e9 2.44e9
  let gain[code] = db(v(out))
  noise v(out) vs lin 1 2.44e9 2.44e9
  let nf[code] = 10 * log10(1 + inoise_spectrum * inoise_spectrum / (4 * kboltz * 290 * 50))
  destroy
  let code = code + 1
end

* Report per code
let code = 0
while code lt 16
  let s11_now = s11[code]
  let gain_now = gain[code]
  let nf_now = nf[code]
  let drive_now = drive[code]
  let cext_now = cext[code] * 1e15
  echo "code $&code s11_db $&s11_now gain_db $&gain_now nf_db $&nf_now drive_v $&drive_now cext_ff $&cext_now"
  let code = code + 1
end

* S11 minimum, detector peak and the worst figures within one code of it
let best = 0
let peak = 0
let code = 1
while code lt 16
  if s11[code] lt s11[best]
    let best = code
  end
  if drive[code] gt drive[peak]
    let peak = code
  end
  let code = code + 1
end
let low = best - 1
if low lt 0
  let low = 0
end
let high = best + 1
if high gt 15
  let high = 15
end
let worst_gain = gain[low]
let worst_nf = nf[low]
let code = low
while code le high
  if gain[code] lt worst_gain
    let worst_gain = gain[code]
  end
  if nf[code] gt worst_nf
    let worst_nf = nf[code]
  end
  let code = code + 1
end
let distance = abs(peak - best)
let step = (cext[15] - cext[0]) / 15 * 1e15
let floor_ff = cext[0] * 1e15
let ratio = cext[15] / cext[0]
let dnl = 0
let code = 1
while code lt 16
  let error = abs((cext[code] - cext[code - 1]) * 1e15 / step - 1)
  if error gt dnl
    let dnl = error
  end
  let code = code + 1
end
echo "s11_min_code = $&best"
let s11_min = s11[best]
echo "s11_min_db = $&s11_min"
echo "detector_peak_code = $&peak"
echo "detector_peak_distance = $&distance"
echo "gain_db = $&worst_gain"
echo "nf_db = $&worst_nf"
echo "bank_step_ff = $&step"
echo "bank_floor_ff = $&floor_ff"
echo "bank_range_ratio = $&ratio"
echo "bank_dnl_lsb = $&dnl"

* Detector peak against the S11 minimum with the pad plate 20% either way (R1)
let plate_distance = distance
alterparam den = 1
foreach plate_ff 24 36
  let plate_value = $plate_ff * 1e-15
  alterparam plate = $&plate_value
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
    ac lin 1 2.44e9 2.44e9
    let s11p[code] = db(v(port) - 1)
    let drivep[code] = mag(v(xdut.xdet.g))
    destroy
    let code = code + 1
  end
  let bestp = 0
  let peakp = 0
  let code = 1
  while code lt 16
    if s11p[code] lt s11p[bestp]
      let bestp = code
    end
    if drivep[code] gt drivep[peakp]
      let peakp = code
    end
    let code = code + 1
  end
  let distancep = abs(peakp - bestp)
  echo "plate $plate_ff fF s11_min_code $&bestp detector_peak_code $&peakp"
  if distancep gt plate_distance
    let plate_distance = distancep
  end
end
echo "detector_peak_distance_plate = $&plate_distance"
.endc
.end
