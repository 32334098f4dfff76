AMPCAL hold_compare: the decision chain around the detector peak, and its residual errors
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param mode=1 tone_on=1
.param tone_dbm=-16
.param toneamp={tone_on * 2 * sqrt(2 * 50 * pow(10, (tone_dbm - 30) / 10))}
.param b0=0 b1=0 b2=0 b3=0
.param c0b0=0 c0b1=0 c0b2=0 c0b3=0 c1b0=0 c1b1=0 c1b2=0 c1b3=0 c2b0=0 c2b1=0 c2b2=0 c2b3=0
.param c3b0=0 c3b1=0 c3b2=0 c3b3=0 c4b0=0 c4b1=0 c4b2=0 c4b3=0 c5b0=0 c5b1=0 c5b2=0 c5b3=0
.param a0=0 a1=0 a2=0 a3=0 a4=0 a5=0
.param vdiff=0 vcm=0.25 tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=1
.param tmax=20p
.csparam tmax={tmax}

* Integrate the tone with the trapezoidal rule, since gear damps each peak and lowers a rectified level
.option method=trap
vdd vdd 0 {vdd}
vref tref 0 {toneamp}
rref tref 0 1meg

.if (mode == 0)
* Whole path with the tone: code 15, then 7 held on A after it settles, then the all-bits step to 8 on B with
* its two votes; the gate feed is not shorted after reset, as in the logic
vs src 0 dc 0 sin(0 {toneamp} 2.4403e9)
rs src port 50
xin port rfin vdd 0 input_network
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
xdut rfin srcn out c0 c1 c2 c3 fsh vdd 0 trka trkb strobe swap 0 0 0 0 0 vdd cen cmp det vdd 0 ampcal_analog
vc0 c0 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vc1 c1 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vc2 c2 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vc3 c3 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 300n 0 300.1n {vdd})
vfsh fsh 0 0
vcen cen 0 pwl(0 0 5n 0 5.1n {vdd})
vtrka trka 0 pwl(0 {vdd} 225n {vdd} 225.1n 0)
vtrkb trkb 0 pwl(0 {vdd} 375n {vdd} 375.1n 0)
vstrobe strobe 0 pwl(0 0 375n 0 375.1n {vdd} 399.9n {vdd} 400n 0 425n 0 425.1n {vdd} 449.9n {vdd} 450n 0)
vswap swap 0 pwl(0 0 400n 0 400.1n {vdd})

.elseif (mode == 1)
* Receive path at one code, detector on, for the drive at each code
vs src 0 dc 0 ac 2
rs src port 50
xin port rfin vdd 0 input_network
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
xdut rfin srcn out c0 c1 c2 c3 0 vdd 0 vdd vdd 0 0 0 0 0 0 0 0 0 cmp det vdd 0 ampcal_analog
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}

.elseif (mode == 2)
* Detector, hold and comparator, driven at each code with the LNA output amplitude that the ac run
* gave for that code: the peak code held on A after 275 ns, then steps of 150 ns with two codes on each
* side on B, then the peak code again on B
btone tone 0 v = {vdd} + v(amp) * sin(2 * 3.14159265358979 * 2.4403e9 * time)
rtone tone in 50
vd0 d0 0 pwl(0 {c0b0*vdd} 350n {c0b0*vdd} 350.1n {c1b0*vdd} 500n {c1b0*vdd} 500.1n {c2b0*vdd} 650n {c2b0*vdd}
+ 650.1n {c3b0*vdd} 800n {c3b0*vdd} 800.1n {c4b0*vdd} 950n {c4b0*vdd} 950.1n {c5b0*vdd})
vd1 d1 0 pwl(0 {c0b1*vdd} 350n {c0b1*vdd} 350.1n {c1b1*vdd} 500n {c1b1*vdd} 500.1n {c2b1*vdd} 650n {c2b1*vdd}
+ 650.1n {c3b1*vdd} 800n {c3b1*vdd} 800.1n {c4b1*vdd} 950n {c4b1*vdd} 950.1n {c5b1*vdd})
vd2 d2 0 pwl(0 {c0b2*vdd} 350n {c0b2*vdd} 350.1n {c1b2*vdd} 500n {c1b2*vdd} 500.1n {c2b2*vdd} 650n {c2b2*vdd}
+ 650.1n {c3b2*vdd} 800n {c3b2*vdd} 800.1n {c4b2*vdd} 950n {c4b2*vdd} 950.1n {c5b2*vdd})
vd3 d3 0 pwl(0 {c0b3*vdd} 350n {c0b3*vdd} 350.1n {c1b3*vdd} 500n {c1b3*vdd} 500.1n {c2b3*vdd} 650n {c2b3*vdd}
+ 650.1n {c3b3*vdd} 800n {c3b3*vdd} 800.1n {c4b3*vdd} 950n {c4b3*vdd} 950.1n {c5b3*vdd})
vamp amp 0 pwl(0 {a0} 350n {a0} 350.1n {a1} 500n {a1} 500.1n {a2} 650n {a2} 650.1n {a3} 800n {a3} 800.1n {a4}
+ 950n {a4} 950.1n {a5})
xdet in d0 d1 d2 d3 vdd 0 det vdd 0 detector
xhold det ta tb ha hb vdd 0 sample_hold
xcmp ha hb st sw 0 0 0 0 0 vdd cen cmp vdd 0 comparator
vcen cen 0 pwl(0 0 5n 0 5.1n {vdd})
vta ta 0 pwl(0 {vdd} 275n {vdd} 275.1n 0)
vtb tb 0 pwl(0 {vdd} 350n {vdd} 350.1n {vdd} 425n {vdd} 425.1n 0 500n 0 500.1n {vdd} 575n {vdd} 575.1n 0 650n
+ 0 650.1n {vdd} 725n {vdd} 725.1n 0 800n 0 800.1n {vdd} 875n {vdd} 875.1n 0 950n 0 950.1n {vdd} 1025n {vdd}
+ 1025.1n 0)
vst st 0 pwl(0 0 425n 0 425.1n {vdd} 449.9n {vdd} 450n 0 475n 0 475.1n {vdd} 499.9n {vdd} 500n 0 575n 0 575.1n
+ {vdd} 599.9n {vdd} 600n 0 625n 0 625.1n {vdd} 649.9n {vdd} 650n 0 725n 0 725.1n {vdd} 749.9n {vdd} 750n 0
+ 775n 0 775.1n {vdd} 799.9n {vdd} 800n 0 875n 0 875.1n {vdd} 899.9n {vdd} 900n 0 925n 0 925.1n {vdd} 949.9n
+ {vdd} 950n 0 1025n 0 1025.1n {vdd} 1049.9n {vdd} 1050n 0 1075n 0 1075.1n {vdd} 1099.9n {vdd} 1100n 0)
vsw sw 0 pwl(0 0 450n 0 450.1n {vdd} 499.8n {vdd} 499.9n 0 600n 0 600.1n {vdd} 649.8n {vdd} 649.9n 0 750n 0
+ 750.1n {vdd} 799.8n {vdd} 799.9n 0 900n 0 900.1n {vdd} 949.8n {vdd} 949.9n 0 1050n 0 1050.1n {vdd} 1099.8n
+ {vdd} 1099.9n 0)

.elseif (mode == 3)
* Comparator copy alone with stiff inputs, enabled after the operating point, one strobe at 80 ns, once the tail bias has settled
vcma cma 0 {vcm + vdiff / 2}
vcmb cmb 0 {vcm - vdiff / 2}
rcma cma ina 10k
rcmb cmb inb 10k
ccma ina 0 1p
ccmb inb 0 1p
vst2 st2raw 0 pulse(0 {vdd} 80n 0.1n 0.1n 15n 200n)
xst2 st2 st2raw vdd 0 sg13g2_buf_1
vt0 t0 0 {tb0*vdd}
vt1 t1 0 {tb1*vdd}
vt2 t2 0 {tb2*vdd}
vt3 t3 0 {tb3*vdd}
vt4 t4 0 {tb4*vdd}
vt5 t5 0 {tb5*vdd}
ven2 en2 0 pwl(0 0 2n 0 2.1n {vdd})
xcmp2 ina inb st2 0 t0 t1 t2 t3 t4 t5 en2 out2 vdd 0 comparator

* Preamplifier copy for the noise estimate, as in the comparator bench
* ngspice devices are silent in transient, so the noise comes from .noise on this copy of the
* evaluation phase. Keep MB, RB, MT, M1 and M2 equal to the schematic.
XNMB nvb nvb vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNRB nvb nnb 0 rppd w=0.5u l=160u m=1 b=0
XNMT ntail nvb vdd vdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12e-12 as=1.092e-11 pd=51.04u ps=63.64u
XNM1 npa nga ntail ntail sg13_lv_pmos w=24u l=0.26u ng=4 ad=4.56e-12 as=6.36e-12 pd=25.52u ps=38.12u
XNM2 npb ngb ntail ntail sg13_lv_pmos w=24u l=0.26u ng=4 ad=4.56e-12 as=6.36e-12 pd=25.52u ps=38.12u
Vnb nnb 0 0
Vncm ngb 0 {vcm}
Vnin nga ngb dc 0 ac 1
Vnpa npa 0 0.2
Vnpb npb 0 0.2
Hna nouta 0 Vnpa 1k
Hnb noutb 0 Vnpb 1k

.else
* Hold branches alone at a DC level, A tracking, B holding, for the resistance of A's switches
vlev lev 0 {vcm}
xhold4 lev vdd 0 ha4 hb4 vdd 0 sample_hold
iron 0 ha4 dc 0 ac 1
.endif

.control
* Declare every vector before the first analysis, so each survives the later ones
let drive = vector(16)
let outamp = vector(16)
let near = vector(6)
let level = vector(6)
let hb_end = vector(6)
let inject = vector(6)
let threshold = vector(2)
let code = 0
let peak = 0
let k = 0
let c = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let vsup = 0
let half = 0
let dir = 0
let ok = 0
let level_bottom = 0
let cm_now = 0
let lv_now = 0
let s = 0
let vd = 0
let t_look = 0
let r_on = 0
let j_top = 0
let j_bottom = 0
let cmp_high = 0
let hold_high = 0
let cmp_low = 0
let hold_low = 0
let edge_top = 0
let edge_bottom = 0
let margin_top_mv = 0
let margin_bottom_mv = 0
let level_margin_mv = 0
let t_end = 0
let t_from = 0
let kick_mv = 0
let strobe_mv = 0
let strobe_a_mv = 0
let carried_mv = 0
let take_mv = 0
let error = 0
let step_low = 0
let step_high = 0
let decisive_mv = 0
let lv = 0
let level_top = 0
let j = 0
let low = 0
let high = 0
let n = 0
let mid = 0
let out_now = 0
let lsb_mv = 0
let offset_16_mv = 0
let vlatch = 0
let tint = 0
let enbw = 0
let noise_mv = 0
let errors_mv = 0
let decision_margin = 0
let kick_fraction = 0
let strobe_fraction = 0
let trim_fraction = 0
let level_now = 0
let hb_now = 0
let ha_out = 0
let ha_in = 0
let det_freeze = 0
let det_settled = 0
let hb_frozen = 0
let hb_strobed = 0
let ha_frozen = 0
let ha_strobed = 0
let ha_last = 0
let ha_start = 0
let start_mv = 0
let freeze_mv = 0
let tlatch = 0
let scale = 0
let amp_now = 0
let c0b0 = 0
let c0b1 = 0
let c0b2 = 0
let c0b3 = 0
let c1b0 = 0
let c1b1 = 0
let c1b2 = 0
let c1b3 = 0
let c2b0 = 0
let c2b1 = 0
let c2b2 = 0
let c2b3 = 0
let c3b0 = 0
let c3b1 = 0
let c3b2 = 0
let c3b3 = 0
let c4b0 = 0
let c4b1 = 0
let c4b2 = 0
let c4b3 = 0
let c5b0 = 0
let c5b1 = 0
let c5b2 = 0
let c5b3 = 0
let a0 = 0
let a1 = 0
let a2 = 0
let a3 = 0
let a4 = 0
let a5 = 0

* Find the detector peak and the LNA output amplitude at every code
echo "sweeping the codes"
let code = 0
while code lt 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  ac lin 1 2.44e9 2.44e9
  let drive[code] = mag(v(xdut.xdet.g))
  let outamp[code] = mag(v(out))
  destroy
  let code = code + 1
end
let peak = 0
let code = 1
while code lt 16
  if drive[code] gt drive[peak]
    let peak = code
  end
  let code = code + 1
end
echo "detector_peak_code = $&peak"
op
let scale = v(tref) / 2
destroy

* Set the codes of the steps, held within the range, and the amplitude at each
let near[0] = peak
let near[1] = peak - 2
let near[2] = peak - 1
let near[3] = peak + 1
let near[4] = peak + 2
let near[5] = peak
let k = 0
while k lt 6
  if near[k] lt 0
    let near[k] = 0
  end
  if near[k] gt 15
    let near[k] = 15
  end
  let k = k + 1
end
let c = near[0]
let c0b0 = c - 2 * floor(c / 2)
let c0b1 = floor(c / 2) - 2 * floor(c / 4)
let c0b2 = floor(c / 4) - 2 * floor(c / 8)
let c0b3 = floor(c / 8)
let a0 = outamp[c] * scale
alterparam c0b0 = $&c0b0
alterparam c0b1 = $&c0b1
alterparam c0b2 = $&c0b2
alterparam c0b3 = $&c0b3
alterparam a0 = $&a0
let c = near[1]
let c1b0 = c - 2 * floor(c / 2)
let c1b1 = floor(c / 2) - 2 * floor(c / 4)
let c1b2 = floor(c / 4) - 2 * floor(c / 8)
let c1b3 = floor(c / 8)
let a1 = outamp[c] * scale
alterparam c1b0 = $&c1b0
alterparam c1b1 = $&c1b1
alterparam c1b2 = $&c1b2
alterparam c1b3 = $&c1b3
alterparam a1 = $&a1
let c = near[2]
let c2b0 = c - 2 * floor(c / 2)
let c2b1 = floor(c / 2) - 2 * floor(c / 4)
let c2b2 = floor(c / 4) - 2 * floor(c / 8)
let c2b3 = floor(c / 8)
let a2 = outamp[c] * scale
alterparam c2b0 = $&c2b0
alterparam c2b1 = $&c2b1
alterparam c2b2 = $&c2b2
alterparam c2b3 = $&c2b3
alterparam a2 = $&a2
let c = near[3]
let c3b0 = c - 2 * floor(c / 2)
let c3b1 = floor(c / 2) - 2 * floor(c / 4)
let c3b2 = floor(c / 4) - 2 * floor(c / 8)
let c3b3 = floor(c / 8)
let a3 = outamp[c] * scale
alterparam c3b0 = $&c3b0
alterparam c3b1 = $&c3b1
alterparam c3b2 = $&c3b2
alterparam c3b3 = $&c3b3
alterparam a3 = $&a3
let c = near[4]
let c4b0 = c - 2 * floor(c / 2)
let c4b1 = floor(c / 2) - 2 * floor(c / 4)
let c4b2 = floor(c / 4) - 2 * floor(c / 8)
let c4b3 = floor(c / 8)
let a4 = outamp[c] * scale
alterparam c4b0 = $&c4b0
alterparam c4b1 = $&c4b1
alterparam c4b2 = $&c4b2
alterparam c4b3 = $&c4b3
alterparam a4 = $&a4
let c = near[5]
let c5b0 = c - 2 * floor(c / 2)
let c5b1 = floor(c / 2) - 2 * floor(c / 4)
let c5b2 = floor(c / 4) - 2 * floor(c / 8)
let c5b3 = floor(c / 8)
let a5 = outamp[c] * scale
alterparam c5b0 = $&c5b0
alterparam c5b1 = $&c5b1
alterparam c5b2 = $&c5b2
alterparam c5b3 = $&c5b3
alterparam a5 = $&a5

* Run the all-bits step on the whole path with the tone
echo "running the all-bits step"
save v(vdd) v(det) v(xdut.ha) v(xdut.hb)
alterparam mode = 0
reset
tran 100p 450n 0 $&tmax
let vsup = v(vdd)[0]
meas tran det_freeze find v(det) at=375n
meas tran det_settled avg v(det) from=442n to=448n

* Strobe residue: each held level 5 ns into the first and the second strobe, where the comparator decides with
* its input switches open; a read outside a strobe would count the switches' opening charge that closing takes back
meas tran hb_frozen find v(xdut.hb) at=380n
meas tran hb_strobed find v(xdut.hb) at=430n
meas tran ha_frozen find v(xdut.ha) at=380n
meas tran ha_strobed find v(xdut.ha) at=430n
let kick_mv = abs(det_freeze - det_settled) * 1e3
let strobe_mv = abs(hb_strobed - hb_frozen) * 1e3
let strobe_a_mv = abs(ha_strobed - ha_frozen) * 1e3
if strobe_a_mv gt strobe_mv
  let strobe_mv = strobe_a_mv
end

* Run the decisions around the peak on the detector, hold and comparator
echo "running the decisions around the peak"
delete all
save v(det) v(ha) v(hb) v(cmp)
alterparam mode = 2
reset
tran 100p 1100n 0 $&tmax
let k = 0
while k lt 6
  let t_end = 348n + 150n * k
  let t_from = t_end - 4n
  meas tran level_now avg v(det) from=$&t_from to=$&t_end
  meas tran hb_now find v(hb) at=$&t_end
  let t_look = t_end - 25n
  meas tran ha_out find v(ha) at=$&t_look
  meas tran ha_in find v(ha) at=$&t_end
  let level[k] = level_now
  let hb_end[k] = hb_now
  let inject[k] = ha_in - ha_out
  let k = k + 1
end
* Carried residue: A's drift from its freeze to the last strobe; start error: A's freeze against the settled peak level
meas tran ha_start find v(ha) at=276n
meas tran ha_last find v(ha) at=1025n
let carried_mv = abs(ha_last - ha_start) * 1e3
let start_mv = abs(ha_start - level[5]) * 1e3

* Take error: B inside the second strobe against DET, less the opening charge that A takes at that strobe too
let take_mv = 0
let k = 1
while k lt 5
  let error = abs(hb_end[k] - inject[k] - level[k]) * 1e3
  if error gt take_mv
    let take_mv = error
  end
  let k = k + 1
end
let k = 0
while k lt 6
  let c = near[k]
  let lv = level[k]
  echo "step $&k code $&c level_v $&lv"
  let k = k + 1
end

* Take the decisive step, the codes two and one away from the peak, worse side
let step_low = abs(level[2] - level[1]) * 1e3
let step_high = abs(level[4] - level[3]) * 1e3
let decisive_mv = step_low
if near[1] eq near[2]
  let decisive_mv = step_high
end
if step_high lt decisive_mv
  if near[3] ne near[4]
    let decisive_mv = step_high
  end
end
let level_top = level[0]

* Quiet level: the same chain at the peak code without the tone
alterparam a0 = 0
alterparam a1 = 0
alterparam a2 = 0
alterparam a3 = 0
alterparam a4 = 0
alterparam a5 = 0
reset
op
let level_bottom = v(det)

* Bisect the thresholds of a comparator copy at trim 32 and 40, at the detector level
echo "bisecting the comparator thresholds"
delete all
save v(vdd) v(out2) v(xcmp2.oa) v(xcmp2.ob)
alterparam mode = 3
alterparam vcm = $&level_top
let j = 0
while j lt 2
  alterparam tb3 = $&j
  let low = -0.03
  let high = 0.03
  let n = 0
  while n lt 11
    let mid = (low + high) / 2
    alterparam vdiff = $&mid
    reset
    tran 50p 98n 0 1n
    let out_now = v(out2)[length(time) - 1]
    if out_now gt vsup / 2
      let high = mid
    else
      let low = mid
    end
    let n = n + 1
  end
  let threshold[j] = (low + high) / 2
  let j = j + 1
end
let lsb_mv = abs(threshold[1] - threshold[0]) / 8 * 1e3
let offset_16_mv = threshold[0] * 1e3
let osum = v(xcmp2.oa) + v(xcmp2.ob)
let vlatch = 1.8 * vsup
meas tran tlatch when osum=$&vlatch fall=1 from=80n
let tint = tlatch - 80.1n
if tint lt 0.2n
  let tint = 0.2n
end

* Estimate the comparator noise over the integration window from .noise
let enbw = 1 / (2 * tint)
noise v(nouta,noutb) Vnin dec 50 1meg $&enbw
let noise_mv = inoise_total * 1e3

* Level window: walk up from the top level and down from the quiet level in 25 mV steps, to the first failure
let j_top = floor((level_top + 0.1) / 0.025)
let j_bottom = ceil((level_bottom + 0.1) / 0.025)
let cmp_high = -1
let hold_high = -1
let cmp_low = 2
let hold_low = 2

* Comparator copy: 2 mV either side of its threshold decided within 2 ns of the strobe
echo "sweeping the comparator common mode"
alterparam tb3 = 0
let half = vsup / 2
save v(out2) v(st2)
let dir = 1
let j = j_top
while dir ne 0
  let cm_now = -0.1 + 0.025 * j
  alterparam vcm = $&cm_now
  let ok = 1
  let s = -1
  while s le 1
    let vd = threshold[0] + s * 2m
    alterparam vdiff = $&vd
    reset
    * Cap the step at 0.1 ns: with 0.2 ns the transient at 0.925 V and ff_hot stopped on a too small timestep
    tran 50p 84n 0 0.1n
    meas tran st_edge when v(st2)=$&half rise=1 from=79n
    let t_look = st_edge + 2n
    meas tran out_look find v(out2) at=$&t_look
    if s gt 0
      if out_look lt 0.9 * vsup
        let ok = 0
      end
    else
      if out_look gt 0.1 * vsup
        let ok = 0
      end
    end
    let s = s + 2
  end
  if dir gt 0
    if ok eq 1
      let cmp_high = cm_now
      let j = j + 1
    end
    if ok eq 0 or j gt 45
      let dir = -1
      let j = j_bottom
    end
  else
    if ok eq 1
      let cmp_low = cm_now
      let j = j - 1
    end
    if ok eq 0 or j lt 0
      let dir = 0
    end
  end
end

* Hold switches: resistance at most 10.9 kohm, so that 1 pF settles to 1e-3 of a step within the
* 75 ns track phase
echo "sweeping the hold switch level"
delete all
save v(ha4)
alterparam mode = 4
let dir = 1
let j = j_top
while dir ne 0
  let lv_now = -0.1 + 0.025 * j
  alterparam vcm = $&lv_now
  reset
  ac lin 1 1k 1k
  let r_on = mag(v(ha4))
  let ok = 1
  if r_on gt 10.9k
    let ok = 0
  end
  if dir gt 0
    if ok eq 1
      let hold_high = lv_now
      let j = j + 1
    end
    if ok eq 0 or j gt 45
      let dir = -1
      let j = j_bottom
    end
  else
    if ok eq 1
      let hold_low = lv_now
      let j = j - 1
    end
    if ok eq 0 or j lt 0
      let dir = 0
    end
  end
end
let edge_top = cmp_high
if hold_high lt edge_top
  let edge_top = hold_high
end
let edge_bottom = cmp_low
if hold_low gt edge_bottom
  let edge_bottom = hold_low
end
let margin_top_mv = (edge_top - level_top) * 1e3
let margin_bottom_mv = (level_bottom - edge_bottom) * 1e3
let level_margin_mv = margin_top_mv
if margin_bottom_mv lt level_margin_mv
  let level_margin_mv = margin_bottom_mv
end

* Sum the residual errors with two votes per decision; the trim leaves up to one step
let freeze_mv = take_mv
if start_mv gt freeze_mv
  let freeze_mv = start_mv
end
let errors_mv = lsb_mv + strobe_mv + carried_mv + freeze_mv + kick_mv + 3 * noise_mv / sqrt(2)
let decision_margin = decisive_mv / errors_mv
let kick_fraction = kick_mv / decisive_mv
let strobe_fraction = strobe_mv / decisive_mv
let trim_fraction = lsb_mv / decisive_mv
echo "decisive_step_mv = $&decisive_mv"
echo "trim_step_mv = $&lsb_mv"
echo "strobe_residue_mv = $&strobe_mv"
echo "carried_residue_mv = $&carried_mv"
echo "take_error_mv = $&take_mv"
echo "start_error_mv = $&start_mv"
echo "kick_mv = $&kick_mv"
echo "noise_mv = $&noise_mv"
echo "offset_16_mv = $&offset_16_mv"
echo "level_top_v = $&level_top"
echo "level_bottom_v = $&level_bottom"
echo "comparator_low_v = $&cmp_low"
echo "comparator_high_v = $&cmp_high"
echo "hold_low_v = $&hold_low"
echo "hold_high_v = $&hold_high"
echo "margin_top_mv = $&margin_top_mv"
echo "margin_bottom_mv = $&margin_bottom_mv"
echo "level_margin_mv = $&level_margin_mv"
echo "decision_margin = $&decision_margin"
echo "kick_fraction = $&kick_fraction"
echo "strobe_fraction = $&strobe_fraction"
echo "trim_fraction = $&trim_fraction"
.endc
.end
