AMPCAL bank_step: detector level 75 ns after a one-code step against its settled value
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param tone_dbm=-16
.param toneamp={2 * sqrt(2 * 50 * pow(10, (tone_dbm - 30) / 10))}

* Tone, IP in its search state, code 15, 7, 8, then 7
vs src 0 dc 0 sin(0 {toneamp} 2.4403e9)
rs src port 50
xin port rfin vdd 0 input_network
xdut rfin srcn out c0 c1 c2 c3 fsh vdd 0 vdd 0 0 0 0 0 0 0 0 0 cmp det vdd 0 ampcal_analog
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vdd vdd 0 {vdd}
vc0 c0 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 0.6u 0 0.6001u {vdd})
vc1 c1 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 0.6u 0 0.6001u {vdd})
vc2 c2 0 pwl(0 {vdd} 0.3u {vdd} 0.3001u 0 0.6u 0 0.6001u {vdd})
vc3 c3 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0 0.3u 0 0.3001u {vdd} 0.6u {vdd} 0.6001u 0)

* Start-up as the logic drives it: every unit on, then code 7 with the feed shorted
* Feed short for 25 ns at each code change
vfsh fsh 0 pwl(0 {vdd} 0.25u {vdd} 0.2501u 0 0.3u 0 0.3001u {vdd} 0.325u {vdd} 0.3251u 0 0.6u 0 0.6001u {vdd} 0.625u {vdd} 0.6251u 0)

.control
save v(det) v(xdut.g)
tran 100p 0.9u
meas tran det_up_strobe find v(det) at=0.375u
meas tran det_up_settled avg v(det) from=0.55u to=0.6u
meas tran det_down_strobe find v(det) at=0.675u
meas tran det_down_settled avg v(det) from=0.85u to=0.9u
meas tran gate_before avg v(xdut.g) from=0.25u to=0.3u
meas tran gate_after avg v(xdut.g) from=0.32u to=0.37u
let up_error_mv = (det_up_strobe - det_up_settled) * 1e3
let down_error_mv = (det_down_strobe - det_down_settled) * 1e3
let worst_error_mv = abs(up_error_mv)
if abs(down_error_mv) gt worst_error_mv
  let worst_error_mv = abs(down_error_mv)
end
let step_mv = (det_up_settled - det_down_settled) * 1e3
let gate_shift_mv = (gate_after - gate_before) * 1e3
echo "up_error_mv = $&up_error_mv"
echo "down_error_mv = $&down_error_mv"
echo "worst_error_mv = $&worst_error_mv"
echo "level_step_mv = $&step_mv"
echo "gate_shift_mv = $&gate_shift_mv"
.endc
.end
