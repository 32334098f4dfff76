AMPCAL model fit: M1 gate after a bank step from code 7 to 8, without the tone
.include {header}
.include {netlist}
.include {root}/spice/bench_parts.spice
vdd vdd 0 {{vdd}}

* Port, core, bank and bias as in the IP; code 15, then 7 from 30 ns and 8 from 700 ns
rs port 0 50
xin port rfin vdd 0 input_network
xcore rfin g srcn out vb vcas vdd 0 lna_core
xbank g srcn c0 c1 c2 c3 vdd 0 cap_bank
xbias fsh g vb vcas vdd 0 bias
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vc0 c0 0 pwl(0 {{vdd}} 700n {{vdd}} 700.1n 0)
vc1 c1 0 pwl(0 {{vdd}} 700n {{vdd}} 700.1n 0)
vc2 c2 0 pwl(0 {{vdd}} 700n {{vdd}} 700.1n 0)
vc3 c3 0 pwl(0 {{vdd}} 30n {{vdd}} 30.1n 0 700n 0 700.1n {{vdd}})

* Feed shorted for the first 50 ns only. The gate recovers from the release with about 160 ns, so the step
* comes 650 ns later, where that drift is under 0.01 mV.
vfsh fsh 0 pwl(0 {{vdd}} 50n {{vdd}} 50.1n 0)

.control
save v(g)
tran 0.1n 780n 0 1n

* Gate before the step, then 5 ns and 75 ns after it
meas tran gate_before_v avg v(g) from=680n to=700n
meas tran gate_5_v find v(g) at=705.1n
meas tran gate_75_v find v(g) at=775.1n
.endc
.end
