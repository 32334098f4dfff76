AMPCAL core_bank: effective step and DNL of the bank alone at 2.44 GHz
.param b0=0 b1=0 b2=0 b3=0

* Bank with its gate at the operating level of the M1 gate, S grounded
xbank g 0 c0 c1 c2 c3 vdd 0 cap_bank
vg g 0 dc 0.66 ac 1
vdd vdd 0 {vdd}
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}

.control
let cext = vector(16)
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
  let cext[code] = imag(-i(vg)) / (2 * pi * 2.44e9)
  let cext_ff = cext[code] * 1e15
  echo "code $&code cext_ff $&cext_ff"
  destroy
  let code = code + 1
end

* Step, floor and worst DNL
let step = (cext[15] - cext[0]) / 15 * 1e15
let floor_ff = cext[0] * 1e15
let dnl = 0
let code = 1
while code lt 16
  let error = abs((cext[code] - cext[code - 1]) * 1e15 / step - 1)
  if error gt dnl
    let dnl = error
  end
  let code = code + 1
end
echo "step_ff = $&step"
echo "floor_ff = $&floor_ff"
echo "dnl_lsb = $&dnl"
.endc
.end
