AMPCAL model fit: bank and detector input at every code at 2.44 GHz
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

* Bank between gate and source levels, the gate at the core's bias
xbank bg bs c0 c1 c2 c3 vdd 0 cap_bank
vbg bg 0 dc {gate_v} ac 0
vbs bs 0 dc 0 ac 0

* Detector input at the supply level
xdet din c0 c1 c2 c3 den 0 ddet vdd 0 detector
vdin din 0 dc {{vdd}} ac 0
vden den 0 {{vdd}}

.control
set wr_singlescale
option numdgt=12
let y = 0
let yre = 0
let yim = 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0

* Bank and detector input at every code, detector enabled
echo "bank and detector"
alter vbg acmag = 1
alter vdin acmag = 1
let code = 0
while code lt 16
  let bit0 = (code - 2 * floor(code / 2)) * {vdd}
  let bit1 = (floor(code / 2) - 2 * floor(code / 4)) * {vdd}
  let bit2 = (floor(code / 4) - 2 * floor(code / 8)) * {vdd}
  let bit3 = floor(code / 8) * {vdd}
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  ac lin 1 2.44e9 2.44e9
  let y = i(vbs)
  let yre = real(y)
  let yim = imag(y)
  echo "yc_re_$&code = $&yre"
  echo "yc_im_$&code = $&yim"
  let y = -i(vbg)
  let yre = real(y)
  let yim = imag(y)
  echo "ycg_re_$&code = $&yre"
  echo "ycg_im_$&code = $&yim"
  let y = -i(vdin)
  let yre = real(y)
  let yim = imag(y)
  echo "yd_re_$&code = $&yre"
  echo "yd_im_$&code = $&yim"
  let yre = mag(v(xdet.g))
  echo "drive_$&code = $&yre"
  destroy
  let code = code + 1
end

* Bank from the source side at every code
alter vbg acmag = 0
alter vbs acmag = 1
let code = 0
while code lt 16
  let bit0 = (code - 2 * floor(code / 2)) * {vdd}
  let bit1 = (floor(code / 2) - 2 * floor(code / 4)) * {vdd}
  let bit2 = (floor(code / 4) - 2 * floor(code / 8)) * {vdd}
  let bit3 = floor(code / 8) * {vdd}
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  ac lin 1 2.44e9 2.44e9
  let y = -i(vbs)
  let yre = real(y)
  let yim = imag(y)
  echo "ycs_re_$&code = $&yre"
  echo "ycs_im_$&code = $&yim"
  destroy
  let code = code + 1
end

.endc
.end
