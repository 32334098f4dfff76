AMPCAL calibration: whole circuit from a supply ramp, logic through d_cosim
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param mode=1
.param tone_dbm=-16 tone_on=1 tone_phase=0
.param toneamp={tone_on * 2 * sqrt(2 * 50 * pow(10, (tone_dbm - 30) / 10))}
.param blocker_dbm=-20 blocker_on=0
.param blockeramp={blocker_on * 2 * sqrt(2 * 50 * pow(10, (blocker_dbm - 30) / 10))}
.param b0=0 b1=0 b2=0 b3=0
.param trace=0
.csparam trace={trace}
.param cal_en_delay=0
.csparam cal_en_delay={cal_en_delay}
.param tmax=10p
.csparam tmax={tmax}

* Integrate the tone with the trapezoidal rule, since gear damps each peak and lowers a rectified level
.option method=trap

* Port with the test tone at 2.4403 GHz, off the 20 MHz grid, applied with reset release
vs src 0 dc 0 ac 2 sin(0 {toneamp} 2.4403e9 1u 0 {tone_phase})
rs src port 50
* Blocker at 2.2 GHz, driven as the port's Norton current so that at zero amplitude it adds nothing to the matrix
iblocker 0 port sin(0 {blockeramp / 50} 2.2e9 1u 0 0)
xin port rfin vdd 0 input_network
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vref tref 0 {toneamp}
rref tref 0 1meg

.if (mode == 0)
* Supply ramp of 1 us, reset released at its end
vdd vdd 0 pwl(0 0 1u {vdd})
vddb vddb 0 pwl(0 0 1u {vdd})
vrst rstraw 0 pwl(0 0 1u 0 1.0005u {vdd})
xrst rst_n rstraw vddb 0 sg13g2_buf_1
xclk clk vddb 0 clock_source
* CAL_EN tied high, or rising cal_en_delay after reset release
.if (cal_en_delay > 0)
vcal calraw 0 pwl(0 0 {1u + cal_en_delay} 0 {1.0005u + cal_en_delay} {vdd})
xcal cal_en calraw vddb 0 sg13g2_buf_1
xdut rfin srcn out vdd 0 clk rst_n cal_en 0 0 0 0 code0 code1 code2 code3 done calok ampcal
.else
xdut rfin srcn out vdd 0 clk rst_n vdd 0 0 0 0 code0 code1 code2 code3 done calok ampcal
.endif
cl0 code0 0 10f
cl1 code1 0 10f
cl2 code2 0 10f
cl3 code3 0 10f
cld done 0 10f
clk calok 0 10f
.else
* Receive state at one code for the S11 sweep
vdd vdd 0 {vdd}
xdut rfin srcn out c0 c1 c2 c3 0 0 0 vdd vdd 0 0 0 0 0 0 0 0 0 cmp det vdd 0 ampcal_analog
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
.endif

.control
* Keep the time-step control of the analog benches (ngspice lowers trtol to 1 where XSPICE devices are present)
set xtrtol=7

* S11 of every code in the receive state
let s11 = vector(16)
let index = 0
while index lt 16
  let bit0 = index - 2 * floor(index / 2)
  let bit1 = floor(index / 2) - 2 * floor(index / 4)
  let bit2 = floor(index / 4) - 2 * floor(index / 8)
  let bit3 = floor(index / 8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  ac lin 1 2.44e9 2.44e9
  let s11[index] = db(v(port) - 1)
  let s11_now = s11[index]
  echo "code $&index s11_db $&s11_now"
  destroy
  let index = index + 1
end
let best = 0
let index = 1
while index lt 16
  if s11[index] lt s11[best]
    let best = index
  end
  let index = index + 1
end
echo "s11_min_code = $&best"

save v(rst_n) v(done) v(calok) v(code0) v(code1) v(code2) v(code3) v(out) v(vdd) i(vdd) v(tref)
save v(xdut.take) v(xdut.trka) v(xdut.trkb) v(xdut.strobe) v(xdut.swap) v(xdut.det) v(xdut.xanalog.ha) v(xdut.xanalog.hb)
alterparam mode = 0
reset

* Run past reset release, then to DONE, then a short receive window
stop when time > 1.2u
tran 100p 4u 0 $&tmax
delete all
stop when v(done) > 0.6
resume
let t_window = time[length(time) - 1] + 150n
delete all
stop when time > $&t_window
resume

* Read the end of the run
let last = length(time) - 1
let vsupply = v(vdd)[last]
let half = vsupply / 2
let code = 0
if v(code0)[last] gt half
  let code = code + 1
end
if v(code1)[last] gt half
  let code = code + 2
end
if v(code2)[last] gt half
  let code = code + 4
end
if v(code3)[last] gt half
  let code = code + 8
end
let ok = v(calok)[last] gt half
meas tran t_rst when v(rst_n)=$&half rise=1
if cal_en_delay gt 0
  let t_rst = t_rst + cal_en_delay
end
meas tran t_done when v(done)=$&half rise=1
let clocks = (t_done - t_rst) / 50e-9

* Supply power, calibration and receive windows
let power = -v(vdd) * i(vdd)
meas tran p_cal avg power from=$&t_rst to=$&t_done
let rx_from = t_done + 50n
let rx_to = t_done + 140n
meas tran p_rx avg power from=$&rx_from to=$&rx_to
let power_mw = p_cal * 1e3
if p_rx gt p_cal
  let power_mw = p_rx * 1e3
end

* Test-tone gain after calibration
meas tran out_avg avg v(out) from=$&rx_from to=$&rx_to
meas tran out_rms rms v(out) from=$&rx_from to=$&rx_to
let vinc = v(tref)[last] / 2
let rx_gain = 0
if vinc gt 0
  let rx_gain = 20 * log10(sqrt(2 * (out_rms * out_rms - out_avg * out_avg)) / vinc)
end

* Take the tone alone while the blocker is on, over whole periods of the 240.3 MHz beat
let blocker = @iblocker[sin]
if vinc gt 0 and blocker[1] gt 0
  let beat_to = rx_from + 21 / (2.4403e9 - 2.2e9)
  let tone_i = (v(out) - out_avg) * cos(2 * pi * 2.4403e9 * time)
  let tone_q = (v(out) - out_avg) * sin(2 * pi * 2.4403e9 * time)
  meas tran out_i integ tone_i from=$&rx_from to=$&beat_to
  meas tran out_q integ tone_q from=$&rx_from to=$&beat_to
  let tone_amplitude = 2 * sqrt(out_i * out_i + out_q * out_q) / (beat_to - rx_from)
  let rx_gain = 20 * log10(tone_amplitude / vinc)
end

* Held level against the settled level of the winning code, at every take
* Every win moves the code by one from the start code of the logic (7)
let takes = abs(code - 7)
let take_error = 0
let k = 1
while k le takes
  meas tran t_take when v(xdut.take)=$&half rise=$&k
  let t_after = t_take + 5e-9
  let t_before = t_take - 1e-9
  meas tran det_before find v(xdut.det) at=$&t_before
  meas tran ha_after find v(xdut.xanalog.ha) at=$&t_after
  meas tran hb_after find v(xdut.xanalog.hb) at=$&t_after
  meas tran trka_after find v(xdut.trka) at=$&t_after
  let held = ha_after
  if trka_after gt half
    let held = hb_after
  end
  let error = (held - det_before) * 1e3
  echo "take $&k held minus settled $&error mV"
  if abs(error) gt abs(take_error)
    let take_error = error
  end
  let k = k + 1
end

* Distance from the S11 minimum
let code_error = abs(code - best)
let s11_final = s11[code]
echo "code = $&code"
echo "cal_ok = $&ok"
echo "clocks = $&clocks"
echo "code_error = $&code_error"
echo "s11_db = $&s11_final"
if vinc gt 0
  echo "rx_gain_db = $&rx_gain"
end
echo "power_mw = $&power_mw"
let power_cal_mw = p_cal * 1e3
let power_rx_mw = p_rx * 1e3
echo "power_cal_mw = $&power_cal_mw"
echo "power_rx_mw = $&power_rx_mw"
echo "take_error_mv = $&take_error"

* Detector and held levels at every strobe of the tone check and the search
* Count the strobe rises first, since signoff rejects a run with a failed measure. A trim strobe finds both branches tracking and is skipped.
let strobe_high = v(xdut.strobe) gt half
let points = length(strobe_high)
let strobe_rises = strobe_high[1,points - 1] - strobe_high[0,points - 2]
let strobes = floor(mean(strobe_rises gt 0.5) * (points - 1) + 0.5)
let decisions = 0
let k = 1
while k le strobes
  meas tran t_strobe when v(xdut.strobe)=$&half rise=$&k
  let t_branch = t_strobe + 2e-9
  meas tran trka_strobe find v(xdut.trka) at=$&t_branch
  meas tran trkb_strobe find v(xdut.trkb) at=$&t_branch
  if trka_strobe lt half and trkb_strobe lt half
    let decisions = decisions + 1
    meas tran det_strobe find v(xdut.det) at=$&t_strobe
    meas tran ha_strobe find v(xdut.xanalog.ha) at=$&t_strobe
    meas tran hb_strobe find v(xdut.xanalog.hb) at=$&t_strobe
    meas tran swap_strobe find v(xdut.swap) at=$&t_branch
    meas tran c0_strobe find v(code0) at=$&t_strobe
    meas tran c1_strobe find v(code1) at=$&t_strobe
    meas tran c2_strobe find v(code2) at=$&t_strobe
    meas tran c3_strobe find v(code3) at=$&t_strobe
    let code_strobe = (c0_strobe gt half) + 2 * (c1_strobe gt half) + 4 * (c2_strobe gt half) + 8 * (c3_strobe gt half)
    let swapped = swap_strobe gt half
    let t_ns = t_strobe * 1e9
    let det_mv = det_strobe * 1e3
    let ha_mv = ha_strobe * 1e3
    let hb_mv = hb_strobe * 1e3
    let held_difference_mv = (ha_strobe - hb_strobe) * 1e3
    echo "strobe $&decisions at $&t_ns ns code $&code_strobe swap $&swapped det $&det_mv ha $&ha_mv hb $&hb_mv ha-hb $&held_difference_mv mV"
  end
  let k = k + 1
end

* Write the levels and the code for the datasheet trace when trace=1
if trace > 0
  set wr_singlescale
  set wr_vecnames
  wrdata calibration_trace.txt v(rst_n) v(done) v(code0) v(code1) v(code2) v(code3) v(xdut.det) v(xdut.xanalog.ha) v(xdut.xanalog.hb) v(xdut.take)
end
.endc
.end
