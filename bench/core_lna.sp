AMPCAL core_lna: voltage gain of the LNA core alone at 2.44 GHz with a fixed 150 fF MIM as Cext
.include ../spice/bench_parts.spice

* Port, input network, core, loads
vs src 0 dc 0 ac 2
rs src port 50 noisy=0
xin port rfin vdd 0 input_network
xdut rfin g srcn out vb vcas vdd 0 lna_core
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vdd vdd 0 {vdd}

* Fixed MIM in place of the bank, from G to S
xcext g srcn cap_cmim w=9.75u l=9.75u

* Replica current of the bias mirror, cascode gate from the supply as the bias cell sets it
ibias vdd vb 71u
rcas vdd vcas 10k

.control
op
let supply_ma = -i(vdd) * 1e3
echo "supply_ma = $&supply_ma"
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(out))
let s11_db = db(v(port) - 1)
echo "gain_db = $&gain_db"
echo "s11_db = $&s11_db"
.endc
.end
