AMPCAL model fit: comparator threshold after a 6-bit trim, trim step and decision noise
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}

* Comparator from stiff inputs through the hold capacitance, a strobe every period from 80 ns
vcma cma 0 {vcm}
vcmb cmb 0 {vcm}
rcma cma ina 10k
rcmb cmb inb 10k
cha ina 0 1p
chb inb 0 1p
vstrobe straw 0 pulse(0 {{vdd}} 80n 0.1n 0.1n 15n {period})
xstrobe strobe straw vdd 0 sg13g2_buf_1
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {{vdd}}
ven en 0 pwl(0 0 2n 0 2.1n {{vdd}})
xcmp ina inb strobe 0 t0 t1 t2 t3 t4 t5 en out vdd 0 comparator

{noise_copy}

.control
save v(out) v(xcmp.oa) v(xcmp.ob)
let trim = vector(6) * 0
let bit = 5
let level = 0
let strobe = 0
let tstop = 0
let tread = 0
let decision = 0
let low = 0
let high = 0
let mid = 0
let n = 0
let code = 0
let value = 0
let bitv = 0
let half = {vdd} / 2
let threshold_trimmed = 0
let threshold_other = 0
let other = 0

* Trim by successive approximation as the logic does, then bisect the threshold at the trimmed code and eight codes away
let trim[5] = 1
let step = 0
let nbisect = {nbisect}
let nother = {nother}
let nsteps = 6 + nbisect + nother
while step lt nsteps
  let tread = 80n + {period} * step + 17n
  stop when time > $&tread
  if step eq 0
    tran 50p {stop_time} 0 1n
  else
    resume
  end
  delete all
  let decision = 0
  if v(out)[length(time) - 1] gt half
    let decision = 1
  end

  * Trim steps: a bit stays set while the output is high
  if step lt 6
    let bit = 5 - step
    if decision eq 0
      let trim[bit] = 0
    end
    if bit gt 0
      let trim[bit - 1] = 1
    end
    if step eq 5
      let code = trim[0] + 2 * trim[1] + 4 * trim[2] + 8 * trim[3] + 16 * trim[4] + 32 * trim[5]
      echo "trim_code = $&code"
      let low = -{window}
      let high = {window}
    end
  else
    * Bisection: the output is high above the threshold
    if decision eq 1
      let high = mid
    else
      let low = mid
    end
    if step eq 5 + nbisect
      let threshold_trimmed = (low + high) / 2
      let other = code + 8
      if code gt 48
        let other = code - 8
      end
      let trim[0] = other - 2 * floor(other / 2)
      let trim[1] = floor(other / 2) - 2 * floor(other / 4)
      let trim[2] = floor(other / 4) - 2 * floor(other / 8)
      let trim[3] = floor(other / 8) - 2 * floor(other / 16)
      let trim[4] = floor(other / 16) - 2 * floor(other / 32)
      let trim[5] = floor(other / 32)
      let low = threshold_trimmed - 0.004
      let high = threshold_trimmed + 0.004
    end
  end

  * Set the trim and the input difference for the next strobe
  let bitv = trim[0] * {vdd}
  alter vt0 dc = $&bitv
  let bitv = trim[1] * {vdd}
  alter vt1 dc = $&bitv
  let bitv = trim[2] * {vdd}
  alter vt2 dc = $&bitv
  let bitv = trim[3] * {vdd}
  alter vt3 dc = $&bitv
  let bitv = trim[4] * {vdd}
  alter vt4 dc = $&bitv
  let bitv = trim[5] * {vdd}
  alter vt5 dc = $&bitv
  let mid = 0
  if step ge 5
    let mid = (low + high) / 2
  end
  let value = {vcm} + mid / 2
  alter vcma dc = $&value
  let value = {vcm} - mid / 2
  alter vcmb dc = $&value
  let step = step + 1
end
let threshold_other = (low + high) / 2
let lsb = {lsb}
if nother gt 0
  let lsb = (threshold_other - threshold_trimmed) / (other - code)
end
let threshold_32 = threshold_trimmed - lsb * (code - 32)
echo "other_code = $&other"
echo "threshold_trimmed_v = $&threshold_trimmed"
echo "threshold_other_v = $&threshold_other"
echo "lsb_v = $&lsb"
echo "threshold_32_v = $&threshold_32"
echo "threshold_v = $&threshold_trimmed"

* Latch time of the first strobe, for the noise bandwidth
let osum = v(xcmp.oa) + v(xcmp.ob)
let vlatch = 1.8 * {vdd}
meas tran tlatch when osum=$&vlatch fall=1 from=80n
let tint = tlatch - 80.1n
if tint lt 0.2n
  let tint = 0.2n
end
echo "integration_s = $&tint"

* Comparator noise over the integration time, an estimate from .noise of the preamplifier copy
let enbw = 1 / (2 * tint)
noise v(nouta, noutb) vnin dec 50 1meg $&enbw
let noise_v = inoise_total
echo "noise_v = $&noise_v"
.endc
.end
