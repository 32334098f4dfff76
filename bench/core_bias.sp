AMPCAL core_bias: bias output current after a supply ramp against a run started in its operating state
.include ../spice/bench_parts.spice

* Copy A: supply ramps from 0 V in 1 us with the feed short on, as the logic holds it in reset
vdda vdda 0 pwl(0 0 1u {vdd})
vshorta sha 0 pwl(0 0 1u {vdd} 1.4u {vdd} 1.4005u 0)
xa sha ga vba vcasa vdda 0 bias
vmeasa vba rpa 0
xrepa rpa rpa 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
xfeeda vba ga 0 rppd w=0.5u l=58u b=0
xblocka ga 0 cap_cmim w=52u l=52u

* Copy B: supply on from the start, operating point guided to the running state
vddb vddb 0 {vdd}
xb 0 gb vbb vcasb vddb 0 bias
vmeasb vbb rpb 0
xrepb rpb rpb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
xfeedb vbb gb 0 rppd w=0.5u l=58u b=0
xblockb gb 0 cap_cmim w=52u l=52u
.nodeset v(xb.nb)=0.6 v(xb.pb)=0.5 v(vbb)=0.65

.control
save i(vmeasa) i(vmeasb) v(vba) v(vbb)
tran 1n 3u
meas tran current_ramp avg i(vmeasa) from=2.5u to=3u
meas tran current_on avg i(vmeasb) from=2.5u to=3u
let current_ratio = current_ramp / current_on
let bias_ua = current_on * 1e6
echo "current_ratio = $&current_ratio"
echo "bias_ua = $&bias_ua"
.endc
.end
