AMPCAL comparator_offset: input offset before and after the 6-bit trim, one strobe per decision
.param vdiff=0 vcm=0.25 tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=1

* Inputs from stiff sources through the hold capacitance, enabled after the operating point, one strobe at 80 ns, once the tail bias has settled
vdd vdd 0 {vdd}
vcma cma 0 {vcm + vdiff / 2}
vcmb cmb 0 {vcm - vdiff / 2}
rcma cma ina 10k
rcmb cmb inb 10k
cha ina 0 1p
chb inb 0 1p
vstrobe straw 0 pulse(0 {vdd} 80n 0.1n 0.1n 15n 200n)
xstrobe strobe straw vdd 0 sg13g2_buf_1
vt0 t0 0 {tb0*vdd}
vt1 t1 0 {tb1*vdd}
vt2 t2 0 {tb2*vdd}
vt3 t3 0 {tb3*vdd}
vt4 t4 0 {tb4*vdd}
vt5 t5 0 {tb5*vdd}
ven en 0 pwl(0 0 2n 0 2.1n {vdd})
xdut ina inb strobe 0 t0 t1 t2 t3 t4 t5 en out vdd 0 comparator

.control
save v(out) v(vdd)

* Declare every vector before the first analysis, so each survives the later ones
let trim = vector(6) * 0
let threshold = vector(2)
let bit = 0
let pass = 0
let code = 0
let low = 0
let high = 0
let mid = 0
let n = 0
let steps = 0
let bitv0 = 0
let bitv1 = 0
let bitv2 = 0
let bitv3 = 0
let bitv4 = 0
let bitv5 = 0
let before_mv = 0
let after_mv = 0
let before_abs_mv = 0
let after_abs_mv = 0

* Trim as the logic does: both inputs equal, bits from the top, a bit stays set while the output is high
echo "trimming"
alterparam vdiff = 0
let trim[5] = 1
let bit = 5
while bit ge 0
  let bitv0 = trim[0]
  let bitv1 = trim[1]
  let bitv2 = trim[2]
  let bitv3 = trim[3]
  let bitv4 = trim[4]
  let bitv5 = trim[5]
  alterparam tb0 = $&bitv0
  alterparam tb1 = $&bitv1
  alterparam tb2 = $&bitv2
  alterparam tb3 = $&bitv3
  alterparam tb4 = $&bitv4
  alterparam tb5 = $&bitv5
  reset
  tran 50p 98n 0 1n
  if v(out)[length(time) - 1] lt v(vdd)[0] / 2
    let trim[bit] = 0
  end
  if bit gt 0
    let trim[bit - 1] = 1
  end
  let bit = bit - 1
end
let code = trim[0] + 2 * trim[1] + 4 * trim[2] + 8 * trim[3] + 16 * trim[4] + 32 * trim[5]
echo "trim_code = $&code"

* Bisect the threshold at code 32 and at the trimmed code
let pass = 0
while pass lt 2
  if pass eq 0
    alterparam tb0 = 0
    alterparam tb1 = 0
    alterparam tb2 = 0
    alterparam tb3 = 0
    alterparam tb4 = 0
    alterparam tb5 = 1
  else
    let bitv0 = trim[0]
    let bitv1 = trim[1]
    let bitv2 = trim[2]
    let bitv3 = trim[3]
    let bitv4 = trim[4]
    let bitv5 = trim[5]
    alterparam tb0 = $&bitv0
    alterparam tb1 = $&bitv1
    alterparam tb2 = $&bitv2
    alterparam tb3 = $&bitv3
    alterparam tb4 = $&bitv4
    alterparam tb5 = $&bitv5
  end
  echo "bisecting the threshold, pass $&pass"
  let low = -0.02
  let high = 0.02
  let steps = 9
  if pass eq 1
    let low = -0.0015
    let high = 0.0015
    let steps = 6
  end
  let n = 0
  while n lt steps
    let mid = (low + high) / 2
    alterparam vdiff = $&mid
    reset
    tran 50p 98n 0 1n
    if v(out)[length(time) - 1] gt v(vdd)[0] / 2
      let high = mid
    else
      let low = mid
    end
    let n = n + 1
  end
  let threshold[pass] = (low + high) / 2
  let pass = pass + 1
end
let before_mv = threshold[0] * 1e3
let after_mv = threshold[1] * 1e3
let before_abs_mv = abs(before_mv)
let after_abs_mv = abs(after_mv)
echo "before_mv = $&before_mv"
echo "after_mv = $&after_mv"
echo "before_abs_mv = $&before_abs_mv"
echo "after_abs_mv = $&after_abs_mv"
.endc
.end
