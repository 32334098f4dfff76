AMPCAL match: bank step and DNL, detector peak against the S11 minimum, and the hold residue of the two branches
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param b0=0 b1=0 b2=0 b3=0 vcm=0.25

.param mode=0

.if (mode == 0)
* Port, input network, LNA, bank, bias and detector in the calibration state, loads
vs src 0 dc 0 ac 2
rs src port 50
xin port rfin vdd 0 input_network
xcore rfin g srcn out vb vcas vdd 0 lna_core
xbnk g srcn c0 c1 c2 c3 vdd 0 cap_bank
xbias 0 g vb vcas vdd 0 bias
xdet out c0 c1 c2 c3 vdd 0 det vdd 0 detector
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
vbg bg 0 dc 0.66 ac 1

.else
* Hold and comparator from one level through 5 kohm: enabled after the operating point, A frozen at 100 ns, B at 140 ns, two strobes with a swap
vdd vdd 0 {vdd}
vlev lev 0 {vcm}
rlev lev hin 5k
xhold hin ta tb ha hb vdd 0 sample_hold
vta ta 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vtb tb 0 pwl(0 {vdd} 140n {vdd} 140.1n 0)
vst straw 0 pwl(0 0 150n 0 150.1n {vdd} 165n {vdd} 165.1n 0 175n 0 175.1n {vdd} 190n {vdd} 190.1n 0)
xst strobe straw vdd 0 sg13g2_buf_1
vsw swap 0 pwl(0 0 170n 0 170.1n {vdd})
ven en 0 pwl(0 0 2n 0 2.1n {vdd})
xcmp ha hb strobe swap 0 0 0 0 0 vdd en hcmp vdd 0 comparator
.endif

.control
* Declare every vector before the first analysis, so each survives the later ones
let s11 = vector(16) * 0
let drive = vector(16) * 0
let cext = vector(16) * 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let best = 0
let peak = 0
let peak_distance = 0
let step_ff = 0
let floor_ff = 0
let dnl_lsb = 0
let error = 0
let monotonic = 1
let held_mv = 0
let strobed_mv = 0
let hold_residue_mv = 0

* Every code: S11, detector drive, bank capacitance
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
  let s11[code] = db(v(port) - 1)
  let drive[code] = mag(v(xdet.g))
  let cext[code] = imag(-i(vbg)) / (2 * pi * 2.44e9)
  destroy
  let code = code + 1
end

* S11 minimum and detector peak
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
let peak_distance = abs(peak - best)

* Bank step, floor, worst DNL, monotonic
let step_ff = (cext[15] - cext[0]) / 15 * 1e15
let floor_ff = cext[0] * 1e15
let code = 1
while code lt 16
  let error = abs((cext[code] - cext[code - 1]) * 1e15 / step_ff - 1)
  if error gt dnl_lsb
    let dnl_lsb = error
  end
  if cext[code] le cext[code - 1]
    let monotonic = 0
  end
  let code = code + 1
end

* Hold residue: both branches held from one level, after the two strobes
alterparam mode = 1
reset
tran 50p 195n 0 1n
meas tran ha_held find v(ha) at=149n
meas tran hb_held find v(hb) at=149n
meas tran ha_strobed find v(ha) at=194n
meas tran hb_strobed find v(hb) at=194n
let held_mv = (ha_held - hb_held) * 1e3
let strobed_mv = (ha_strobed - hb_strobed) * 1e3
let hold_residue_mv = abs(strobed_mv)

echo "s11_min_code = $&best"
echo "detector_peak_code = $&peak"
echo "peak_distance = $&peak_distance"
echo "step_ff = $&step_ff"
echo "floor_ff = $&floor_ff"
echo "dnl_lsb = $&dnl_lsb"
echo "monotonic = $&monotonic"
echo "held_difference_mv = $&held_mv"
echo "strobed_difference_mv = $&strobed_mv"
echo "hold_residue_mv = $&hold_residue_mv"
.endc
.end
