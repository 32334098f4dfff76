AMPCAL model: detector level 75 ns after a bank step against its settled value, as in bench/bank_step.sp
.include {card}
.temp {temp}

* Tone, detector enabled, code 15, 7, 8, then 7
nlna port out c0 c1 c2 c3 on 0 tone 0 det ampcal_fit rf=0
rport port 0 50
von on 0 1
vtone tone 0 {tone}
vc0 c0 0 pwl(0 1 0.3u 1 0.3001u 0 0.6u 0 0.6001u 1)
vc1 c1 0 pwl(0 1 0.3u 1 0.3001u 0 0.6u 0 0.6001u 1)
vc2 c2 0 pwl(0 1 0.3u 1 0.3001u 0 0.6u 0 0.6001u 1)
vc3 c3 0 pwl(0 1 0.1u 1 0.1001u 0 0.3u 0 0.3001u 1 0.6u 1 0.6001u 0)

.control
pre_osdi {osdi}
save v(det)
tran 0.1n 0.9u 0 1n
meas tran det_up_strobe find v(det) at=0.375u
meas tran det_up_settled avg v(det) from=0.55u to=0.6u
meas tran det_down_strobe find v(det) at=0.675u
meas tran det_down_settled avg v(det) from=0.85u to=0.9u
let up_error_mv = (det_up_strobe - det_up_settled) * 1e3
let down_error_mv = (det_down_strobe - det_down_settled) * 1e3
let step_mv = (det_up_settled - det_down_settled) * 1e3
echo "model_up_error_mv = $&up_error_mv"
echo "model_down_error_mv = $&down_error_mv"
echo "model_level_step_mv = $&step_mv"
.endc
.end
