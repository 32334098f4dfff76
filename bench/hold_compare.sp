AMPCAL hold_compare: a held level against the same live level, one search step
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param tone_dbm=-30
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

* A holds at 1.0 us, B tracks 75 ns more, then two strobes, the second with the inputs swapped
vtrka trka 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
vtrkb trkb 0 pwl(0 {vdd} 1.075u {vdd} 1.0751u 0)
vstrobe strobe 0 pwl(0 0 1.075u 0 1.0751u {vdd} 1.1u {vdd} 1.1001u 0 1.125u 0 1.1251u {vdd} 1.15u {vdd} 1.1501u 0)
vswap swap 0 pwl(0 0 1.1u 0 1.1001u {vdd})

.control
save v(xdut.ha) v(xdut.hb) v(cmp) v(det)
tran 20p 1.16u 0 20p
meas tran held_live_before find v(xdut.ha,xdut.hb) at=1.074u
meas tran held_live_first find v(xdut.ha,xdut.hb) at=1.099u
meas tran held_live_second find v(xdut.ha,xdut.hb) at=1.149u
meas tran vote_first find v(cmp) at=1.099u
meas tran vote_second find v(cmp) at=1.149u
meas tran level find v(det) at=1.074u
let error_mv = held_live_second * 1e3
let first_mv = held_live_first * 1e3
let before_mv = held_live_before * 1e3
echo "error_mv = $&error_mv"
echo "error_first_mv = $&first_mv"
echo "error_before_mv = $&before_mv"
echo "vote_first_v = $&vote_first"
echo "vote_second_v = $&vote_second"
echo "level_v = $&level"
.endc
.end
