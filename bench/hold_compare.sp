AMPCAL hold_compare: a held level against the same live level, one search step
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param tone_dbm=-25
.param toneamp={2 * sqrt(2 * 50 * pow(10, (tone_dbm - 30) / 10))}

* Tone at a fixed code, so the held and the live level are the same level
vs src 0 dc 0 sin(0 {toneamp} 2.4403e9)
rs src port 50
xin port rfin vdd 0 input_network
xdut rfin srcn out vdd vdd vdd 0 0 vdd 0 trka trkb strobe swap 0 0 0 vdd vdd cmp det vdd 0 ampcal_analog
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vdd vdd 0 {vdd}

* A holds at 0.4 us, B tracks 75 ns more, then two strobes, the second with the inputs swapped
vtrka trka 0 pwl(0 {vdd} 0.4u {vdd} 0.4001u 0)
vtrkb trkb 0 pwl(0 {vdd} 0.475u {vdd} 0.4751u 0)
vstrobe strobe 0 pwl(0 0 0.475u 0 0.4751u {vdd} 0.5u {vdd} 0.5001u 0 0.525u 0 0.5251u {vdd} 0.55u {vdd} 0.5501u 0)
vswap swap 0 pwl(0 0 0.5u 0 0.5001u {vdd})

.control
save v(xdut.ha) v(xdut.hb) v(cmp) v(det)
tran 100p 0.56u
let held_live = v(xdut.ha) - v(xdut.hb)
meas tran held_live_before find held_live at=0.474u
meas tran held_live_first find held_live at=0.499u
meas tran held_live_second find held_live at=0.549u
meas tran vote_first find v(cmp) at=0.499u
meas tran vote_second find v(cmp) at=0.549u
meas tran level find v(det) at=0.474u
let error_mv = held_live_second * 1e3
let first_mv = held_live_first * 1e3
let before_mv = held_live_before * 1e3
echo "error_mv = $&error_mv"
let error_abs_mv = abs(error_mv)
echo "error_abs_mv = $&error_abs_mv"
echo "error_first_mv = $&first_mv"
echo "error_before_mv = $&before_mv"
echo "vote_first_v = $&vote_first"
echo "vote_second_v = $&vote_second"
echo "level_v = $&level"
.endc
.end
