AMPCAL model fit: hold pedestals and strobe residues
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}

* Hold and comparator from one level through 5 kohm: A frozen at 100 ns, B at 140 ns, two strobes with a swap
* Strobes as the logic makes them: 25 ns high, one per 50 ns clock
vlev lev 0 pwl(0 {vcm} 110n {vcm} 110.1n {vcm})
rlev lev hin 5k
xhold hin ta tb ha hb vdd 0 sample_hold
vta ta 0 pwl(0 {{vdd}} 100n {{vdd}} 100.1n 0)
vtb tb 0 pwl(0 {{vdd}} 140n {{vdd}} 140.1n 0)
vst2 st2raw 0 pwl(0 0 150n 0 150.1n {{vdd}} 175n {{vdd}} 175.1n 0 200n 0 200.1n {{vdd}} 225n {{vdd}} 225.1n 0)
xst2 st2 st2raw vdd 0 sg13g2_buf_1
vsw2 sw2 0 pwl(0 0 185n 0 185.1n {{vdd}})
ven2 en2 0 pwl(0 0 2n 0 2.1n {{vdd}})
xcmp2 ha hb st2 sw2 0 0 0 0 0 vdd en2 hcmp vdd 0 comparator

.control
save v(ha) v(hb)
tran 50p 250n 0 1n

* Pedestals, and strobe residues where a third strobe would decide
meas tran ha_held find v(ha) at=149n
meas tran hb_held find v(hb) at=149n
meas tran ha_strobed find v(ha) at=249.5n
meas tran hb_strobed find v(hb) at=249.5n
let pedestal_a = ha_held - {vcm}
let pedestal_b = hb_held - {vcm}
let residue_a = (ha_strobed - ha_held) / 2
let residue_b = (hb_strobed - hb_held) / 2
let hold_residue_mv = abs(ha_strobed - hb_strobed) * 1e3
echo "pedestal_a_v = $&pedestal_a"
echo "pedestal_b_v = $&pedestal_b"
echo "residue_a_v = $&residue_a"
echo "residue_b_v = $&residue_b"
echo "hold_residue_mv = $&hold_residue_mv"

* Same run with B tracking 1 mV lower: A's share of B's step, and the fraction of A - B left after one swap
alter @vlev[pwl] = [ 0 {vcm} 110n {vcm} 110.1n {vcm_low} ]
tran 50p 250n 0 1n
meas tran a_before find v(ha) at=109n
meas tran a_after find v(ha) at=139n
meas tran a_first find v(ha) at=155n
meas tran b_first find v(hb) at=155n
meas tran a_second find v(ha) at=205n
meas tran b_second find v(hb) at=205n
let coupling = (a_before - a_after) / 1e-3
let swap_ratio = (a_second - b_second) / (a_first - b_first)
echo "coupling = $&coupling"
echo "swap_ratio = $&swap_ratio"
.endc
.end
