AMPCAL model fit: admittances of the core and bench parts at 2.44 GHz, gm curve and noise
.include {header}
.include {netlist}
.include {root}/spice/bench_parts.spice
vdd vdd 0 {{vdd}}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

* Core and bias at their operating point, every terminal on a source
xcore pad g s out vb vcas vdd 0 lna_core
xbias 0 g vb vcas vdd 0 bias
vpad pad 0 dc 0 ac 0
vg g 0 dc 0.5 ac 0
vs s 0 dc 0 ac 0
vo out 0 dc {{vdd}} ac 0

* Same core with the gate free, for its bias and its noise; gate current through a 1 ohm sense
xcorn padn gn sn outn vbn vcasn vdd 0 lna_core
xbiasn 0 gn vbn vcasn vdd 0 bias
vpadn padn 0 dc 0 ac 1
vsn sn 0 0
rsn gn gx 1 noisy=0
cgx gx 0 1u
rdn outn vdn 10 noisy=0
vdn vdn 0 {{vdd}}

* Bench parts: pad with the port open, Lg with the pad shorted, Ls, load tank, mixer input
xpadn pport prf vdd 0 input_network
rpport pport 0 1e12
vprf prf 0 dc 0 ac 0
xlgn lport lrf vdd 0 input_network
vlrf lrf 0 0
vlport lport 0 dc 0 ac 0
xlsn lss 0 source_inductor
vlss lss 0 dc 0 ac 0
xldn ldo vdd load_tank
vldo ldo 0 dc {{vdd}} ac 0
xmixn mxi 0 mixer_input
vmxi mxi 0 dc {{vdd}} ac 0

.control
set wr_singlescale
option numdgt=12

* Declare every vector before the first analysis
let y = 0
let yre = 0
let yim = 0
let code = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0

* Bias of the free gate, then the core's gate source at that level
echo "core bias"
op
let vgate = v(gn)
let vsrc_dc = v(sn)
echo "gate_v = $&vgate"
alter vg dc = $&vgate

* Core admittance, one terminal driven at a time; the bench parts ride on the first run
echo "core admittance"
alter vprf acmag = 1
alter vlport acmag = 1
alter vlss acmag = 1
alter vmxi acmag = 1
alter vpad acmag = 1
ac lin 1 2.44e9 2.44e9
let yp = -i(vprf)
let zl = -1 / i(vlport)
let zs = -1 / i(vlss)
let ym = -i(vmxi)
let yre = real(yp)
let yim = imag(yp)
echo "yp_re = $&yre"
echo "yp_im = $&yim"
let yre = real(zl)
let yim = imag(zl)
echo "zl_re = $&yre"
echo "zl_im = $&yim"
let yre = real(zs)
let yim = imag(zs)
echo "zs_re = $&yre"
echo "zs_im = $&yim"
let yre = real(ym)
let yim = imag(ym)
echo "ym_re = $&yre"
echo "ym_im = $&yim"
let y = -i(vpad)
let yre = real(y)
let yim = imag(y)
echo "y_pad_pad_re = $&yre"
echo "y_pad_pad_im = $&yim"
let y = -i(vg)
let yre = real(y)
let yim = imag(y)
echo "y_gate_pad_re = $&yre"
echo "y_gate_pad_im = $&yim"
let y = -i(vs)
let yre = real(y)
let yim = imag(y)
echo "y_source_pad_re = $&yre"
echo "y_source_pad_im = $&yim"
let y = -i(vo)
let yre = real(y)
let yim = imag(y)
echo "y_out_pad_re = $&yre"
echo "y_out_pad_im = $&yim"
alter vprf acmag = 0
alter vlport acmag = 0
alter vlss acmag = 0
alter vmxi acmag = 0
alter vpad acmag = 0
destroy
alter vg acmag = 1
ac lin 1 2.44e9 2.44e9
let y = -i(vpad)
let yre = real(y)
let yim = imag(y)
echo "y_pad_gate_re = $&yre"
echo "y_pad_gate_im = $&yim"
let y = -i(vg)
let yre = real(y)
let yim = imag(y)
echo "y_gate_gate_re = $&yre"
echo "y_gate_gate_im = $&yim"
let y = -i(vs)
let yre = real(y)
let yim = imag(y)
echo "y_source_gate_re = $&yre"
echo "y_source_gate_im = $&yim"
let y = -i(vo)
let yre = real(y)
let yim = imag(y)
echo "y_out_gate_re = $&yre"
echo "y_out_gate_im = $&yim"
alter vg acmag = 0
destroy
alter vs acmag = 1
ac lin 1 2.44e9 2.44e9
let y = -i(vpad)
let yre = real(y)
let yim = imag(y)
echo "y_pad_source_re = $&yre"
echo "y_pad_source_im = $&yim"
let y = -i(vg)
let yre = real(y)
let yim = imag(y)
echo "y_gate_source_re = $&yre"
echo "y_gate_source_im = $&yim"
let y = -i(vs)
let yre = real(y)
let yim = imag(y)
echo "y_source_source_re = $&yre"
echo "y_source_source_im = $&yim"
let y = -i(vo)
let yre = real(y)
let yim = imag(y)
echo "y_out_source_re = $&yre"
echo "y_out_source_im = $&yim"
alter vs acmag = 0
destroy
alter vo acmag = 1
ac lin 1 2.44e9 2.44e9
let y = -i(vpad)
let yre = real(y)
let yim = imag(y)
echo "y_pad_out_re = $&yre"
echo "y_pad_out_im = $&yim"
let y = -i(vg)
let yre = real(y)
let yim = imag(y)
echo "y_gate_out_re = $&yre"
echo "y_gate_out_im = $&yim"
let y = -i(vs)
let yre = real(y)
let yim = imag(y)
echo "y_source_out_re = $&yre"
echo "y_source_out_im = $&yim"
let y = -i(vo)
let yre = real(y)
let yim = imag(y)
echo "y_out_out_re = $&yre"
echo "y_out_out_im = $&yim"
alter vo acmag = 0
destroy

* Load tank at the tone and at twice the tone
alter vldo acmag = 1
ac lin 1 2.44e9 2.44e9
let y = -i(vldo)
let yre = real(y)
let yim = imag(y)
echo "yl1_re = $&yre"
echo "yl1_im = $&yim"
destroy
ac lin 1 4.88e9 4.88e9
let y = -i(vldo)
let yre = real(y)
let yim = imag(y)
echo "yl2_re = $&yre"
echo "yl2_im = $&yim"
alter vldo acmag = 0
destroy

* Drain current against the gate, code 0
echo "gm sweep"
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
let vlow = vgate - 0.06
let vhigh = vgate + 0.06
dc vg $&vlow $&vhigh 0.01
let idrain = -i(vo)
wrdata gm.txt idrain
destroy

* Noise: drain current with the gate shorted, gate current into the short
echo "core noise"
noise v(outn) vpadn lin 1 2.44e9 2.44e9
let drain_noise = onoise_spectrum / 10
echo "drain_noise = $&drain_noise"
destroy
noise v(gn, gx) vpadn lin 1 2.44e9 2.44e9
let gate_noise = onoise_spectrum / 1
echo "gate_noise = $&gate_noise"
.endc
.end
