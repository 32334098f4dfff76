AMPCAL bank_step: detector level, gate bias and output amplitude 75 ns after a bank step against their settled values
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param tone_dbm=-16
.param toneamp={2 * sqrt(2 * 50 * pow(10, (tone_dbm - 30) / 10))}
.param tmax=10p
.csparam tmax={tmax}

* Integrate the tone with the trapezoidal rule, since gear damps each peak and lowers a rectified level
.option method=trap

* Tone, IP in its search state, code 15, 7, 8, then 7
vs src 0 dc 0 sin(0 {toneamp} 2.4403e9)
rs src port 50
xin port rfin vdd 0 input_network
xdut rfin srcn out c0 c1 c2 c3 fsh vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 cmp det vdd 0 ampcal_analog
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vdd vdd 0 {vdd}
vc0 c0 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 0.6u 0 0.6001u {vdd})
vc1 c1 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 0.6u 0 0.6001u {vdd})
vc2 c2 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 0.6u 0 0.6001u {vdd})
vc3 c3 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0 0.3u 0 0.3001u {vdd} 0.6u {vdd} 0.6001u 0)

* Start-up as the logic drives it: every unit on, then code 7
* Feed shorted for the first 0.25 us only, as in reset; no short at a code change
vfsh fsh 0 pwl(0 {vdd} 0.25u {vdd} 0.2501u 0)

.control
save v(det) v(xdut.g) v(out)
tran 100p 0.9u 0 $&tmax

* Detector level at the strobe and settled
meas tran det_up_strobe find v(det) at=0.375u
meas tran det_up_settled avg v(det) from=0.55u to=0.6u
meas tran det_down_strobe find v(det) at=0.675u
meas tran det_down_settled avg v(det) from=0.85u to=0.9u
meas tran gate_before avg v(xdut.g) from=0.25u to=0.3u
meas tran gate_after avg v(xdut.g) from=0.32u to=0.37u

* Gate and output over whole tone cycles, 24 around the strobe and 122 settled
* The output amplitude is the rms of the output less its window mean, which avoids subtracting two squares near 1.4 V^2.
let period = 1 / 2.4403e9
let near_from = 0.375e-6 - 12 * period
let near_to = 0.375e-6 + 12 * period
meas tran gate_up_near avg v(xdut.g) from=$&near_from to=$&near_to
meas tran out_up_near_avg avg v(out) from=$&near_from to=$&near_to
let swing = v(out) - out_up_near_avg
meas tran out_up_near rms swing from=$&near_from to=$&near_to
let near_from = near_from + 0.3e-6
let near_to = near_to + 0.3e-6
meas tran gate_down_near avg v(xdut.g) from=$&near_from to=$&near_to
meas tran out_down_near_avg avg v(out) from=$&near_from to=$&near_to
let swing = v(out) - out_down_near_avg
meas tran out_down_near rms swing from=$&near_from to=$&near_to
let settled_from = 0.6e-6 - 122 * period
meas tran gate_up_settled avg v(xdut.g) from=$&settled_from to=0.6u
meas tran out_up_settled_avg avg v(out) from=$&settled_from to=0.6u
let swing = v(out) - out_up_settled_avg
meas tran out_up_settled rms swing from=$&settled_from to=0.6u
let settled_from = settled_from + 0.3e-6
meas tran gate_down_settled avg v(xdut.g) from=$&settled_from to=0.9u
meas tran out_down_settled_avg avg v(out) from=$&settled_from to=0.9u
let swing = v(out) - out_down_settled_avg
meas tran out_down_settled rms swing from=$&settled_from to=0.9u

* Errors against the settled values
let up_error_mv = (det_up_strobe - det_up_settled) * 1e3
let down_error_mv = (det_down_strobe - det_down_settled) * 1e3
let worst_error_mv = abs(up_error_mv)
if abs(down_error_mv) gt worst_error_mv
  let worst_error_mv = abs(down_error_mv)
end
let step_mv = (det_up_settled - det_down_settled) * 1e3
let error_ratio = worst_error_mv / abs(step_mv)
let gate_shift_mv = (gate_after - gate_before) * 1e3
let gate_up_error_mv = (gate_up_near - gate_up_settled) * 1e3
let gate_down_error_mv = (gate_down_near - gate_down_settled) * 1e3
let out_up_error_pct = (out_up_near / out_up_settled - 1) * 100
let out_down_error_pct = (out_down_near / out_down_settled - 1) * 100
let out_step_pct = (out_up_settled / out_down_settled - 1) * 100
echo "up_error_mv = $&up_error_mv"
echo "down_error_mv = $&down_error_mv"
echo "worst_error_mv = $&worst_error_mv"
echo "level_step_mv = $&step_mv"
echo "error_to_step = $&error_ratio"
echo "gate_shift_mv = $&gate_shift_mv"
echo "gate_up_error_mv = $&gate_up_error_mv"
echo "gate_down_error_mv = $&gate_down_error_mv"
echo "out_up_error_pct = $&out_up_error_pct"
echo "out_down_error_pct = $&out_down_error_pct"
echo "out_step_pct = $&out_step_pct"
.endc
.end
