AMPCAL startup: bias current after a supply ramp against a run started in its operating state
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice

* Copy A: supply ramps from 0 V in 1 us, feed short on during the ramp as the logic holds it in reset
vdda vdda 0 pwl(0 0 1u {vdd})
vshort sha 0 pwl(0 0 1u {vdd} 1.4u {vdd} 1.4005u 0)
xa rfina srca outa 0 0 0 0 sha 0 0 vdda vdda 0 0 0 0 0 0 0 0 0 cmpa deta vdda 0 ampcal_analog
xina porta rfina vdda 0 input_network
rsa porta 0 50
xlsa srca 0 source_inductor
vmeasa vdda lda 0
xlda outa lda load_tank
xmixa outa 0 mixer_input

* Copy B: supply on from the start, operating point guided to the running state
vddb vddb 0 {vdd}
xb rfinb srcb outb 0 0 0 0 0 0 0 vddb vddb 0 0 0 0 0 0 0 0 0 cmpb detb vddb 0 ampcal_analog
xinb portb rfinb vddb 0 input_network
rsb portb 0 50
xlsb srcb 0 source_inductor
vmeasb vddb ldb 0
xldb outb ldb load_tank
xmixb outb 0 mixer_input
.nodeset v(xb.xbias.nb)=0.6 v(xb.xbias.pb)=0.5 v(xb.vb)=0.65

.control
save i(vmeasa) i(vmeasb) v(xa.vb) v(xb.vb)
tran 1n 3u
meas tran current_ramp avg i(vmeasa) from=2.5u to=3u
meas tran current_on avg i(vmeasb) from=2.5u to=3u
meas tran vb_ramp avg v(xa.vb) from=2.5u to=3u
meas tran vb_on avg v(xb.vb) from=2.5u to=3u
let current_ratio = current_ramp / current_on
let lna_ma = current_on * 1e3
echo "current_ratio = $&current_ratio"
echo "lna_current_ma = $&lna_ma"
echo "vb_ramp_v = $&vb_ramp"
echo "vb_on_v = $&vb_on"
.endc
.end
