AMPCAL hold_compare: the decision chain around the detector peak, and its residual errors
.include ../spice/ampcal.spice
.include ../spice/bench_parts.spice
.param mode=1 tone_on=1
.param tone_dbm=-16
.param toneamp={tone_on * 2 * sqrt(2 * 50 * pow(10, (tone_dbm - 30) / 10))}
.param b0=0 b1=0 b2=0 b3=0
.param q3b0=0 q3b1=0 q3b2=0 q3b3=0 q4b0=0 q4b1=0 q4b2=0 q4b3=0
.param q5b0=0 q5b1=0 q5b2=0 q5b3=0 q6b0=0 q6b1=0 q6b2=0 q6b3=0
.param vdiff=0 vcm=0.25 tb0=0 tb1=0 tb2=0 tb3=0 tb4=1

* Port with the test tone, input network, IP, loads
vs src 0 dc 0 ac 2 sin(0 {toneamp} 2.4403e9)
rs src port 50
xin port rfin vdd 0 input_network
xls srcn 0 source_inductor
xld out vdd load_tank
xmix out 0 mixer_input
vdd vdd 0 {vdd}

.if (mode == 0)
* Search steps of 150 ns, as the logic makes them: code 15, 7 (A holds it), 8, 8, then the two codes
* on each side of the detector peak, then 7 again; B tracks the first 75 ns of every step
xdut rfin srcn out c0 c1 c2 c3 fsh vdd 0 trka trkb strobe swap 0 0 0 0 vdd vdd cmp det vdd 0 ampcal_analog
vc0 c0 0 pwl(0 {vdd} 100n {vdd} 100.1n {vdd} 250n {vdd} 250.1n 0 550n 0 550.1n {q3b0*vdd} 700n {q3b0*vdd}
+ 700.1n {q4b0*vdd} 850n {q4b0*vdd} 850.1n {q5b0*vdd} 1000n {q5b0*vdd} 1000.1n {q6b0*vdd} 1150n {q6b0*vdd} 1150.1n {vdd})
vc1 c1 0 pwl(0 {vdd} 100n {vdd} 100.1n {vdd} 250n {vdd} 250.1n 0 550n 0 550.1n {q3b1*vdd} 700n {q3b1*vdd}
+ 700.1n {q4b1*vdd} 850n {q4b1*vdd} 850.1n {q5b1*vdd} 1000n {q5b1*vdd} 1000.1n {q6b1*vdd} 1150n {q6b1*vdd} 1150.1n {vdd})
vc2 c2 0 pwl(0 {vdd} 100n {vdd} 100.1n {vdd} 250n {vdd} 250.1n 0 550n 0 550.1n {q3b2*vdd} 700n {q3b2*vdd}
+ 700.1n {q4b2*vdd} 850n {q4b2*vdd} 850.1n {q5b2*vdd} 1000n {q5b2*vdd} 1000.1n {q6b2*vdd} 1150n {q6b2*vdd} 1150.1n {vdd})
vc3 c3 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 250n 0 250.1n {vdd} 550n {vdd} 550.1n {q3b3*vdd} 700n {q3b3*vdd}
+ 700.1n {q4b3*vdd} 850n {q4b3*vdd} 850.1n {q5b3*vdd} 1000n {q5b3*vdd} 1000.1n {q6b3*vdd} 1150n {q6b3*vdd} 1150.1n 0)
vfsh fsh 0 pulse(0 {vdd} 100n 0.1n 0.1n 25n 150n)
vtrka trka 0 pwl(0 {vdd} 175n {vdd} 175.1n 0)
vtrkb trkb 0 pwl(0 {vdd} 325n {vdd} 325.1n 0 400n 0 400.1n {vdd} 475n {vdd} 475.1n 0 550n 0 550.1n {vdd} 625n
+ {vdd} 625.1n 0 700n 0 700.1n {vdd} 775n {vdd} 775.1n 0 850n 0 850.1n {vdd} 925n {vdd} 925.1n 0 1000n 0
+ 1000.1n {vdd} 1075n {vdd} 1075.1n 0 1150n 0 1150.1n {vdd} 1225n {vdd} 1225.1n 0)
vstrobe strobe 0 pwl(0 0 325n 0 325.1n {vdd} 350n {vdd} 350.1n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 475n
+ 0 475.1n {vdd} 500n {vdd} 500.1n 0 525n 0 525.1n {vdd} 550n {vdd} 550.1n 0 625n 0 625.1n {vdd} 650n {vdd}
+ 650.1n 0 675n 0 675.1n {vdd} 700n {vdd} 700.1n 0 775n 0 775.1n {vdd} 800n {vdd} 800.1n 0 825n 0 825.1n {vdd}
+ 850n {vdd} 850.1n 0 925n 0 925.1n {vdd} 950n {vdd} 950.1n 0 975n 0 975.1n {vdd} 1000n {vdd} 1000.1n 0 1075n
+ 0 1075.1n {vdd} 1100n {vdd} 1100.1n 0 1125n 0 1125.1n {vdd} 1150n {vdd} 1150.1n 0 1225n 0 1225.1n {vdd}
+ 1250n {vdd} 1250.1n 0 1275n 0 1275.1n {vdd} 1300n {vdd} 1300.1n 0)
vswap swap 0 pwl(0 0 350n 0 350.1n {vdd} 399.8n {vdd} 399.9n 0 500n 0 500.1n {vdd} 549.8n {vdd} 549.9n 0 650n
+ 0 650.1n {vdd} 699.8n {vdd} 699.9n 0 800n 0 800.1n {vdd} 849.8n {vdd} 849.9n 0 950n 0 950.1n {vdd} 999.8n
+ {vdd} 999.9n 0 1100n 0 1100.1n {vdd} 1149.8n {vdd} 1149.9n 0 1250n 0 1250.1n {vdd} 1299.8n {vdd} 1299.9n 0)
.else
* Receive path at one code for the detector drive; a comparator copy alone for its trim step
xdut rfin srcn out c0 c1 c2 c3 0 vdd 0 vdd vdd 0 0 0 0 0 0 0 0 cmp det vdd 0 ampcal_analog
vc0 c0 0 {b0*vdd}
vc1 c1 0 {b1*vdd}
vc2 c2 0 {b2*vdd}
vc3 c3 0 {b3*vdd}
.endif

* Comparator copy with stiff inputs, one strobe at 20 ns
vcma cma 0 {vcm + vdiff / 2}
vcmb cmb 0 {vcm - vdiff / 2}
rcma cma ina 10k
rcmb cmb inb 10k
ccma ina 0 1p
ccmb inb 0 1p
vst2 st2raw 0 pulse(0 {vdd} 20n 0.1n 0.1n 25n 200n)
xst2 st2 st2raw vdd 0 sg13g2_buf_1
vt0 t0 0 {tb0*vdd}
vt1 t1 0 {tb1*vdd}
vt2 t2 0 {tb2*vdd}
vt3 t3 0 {tb3*vdd}
vt4 t4 0 {tb4*vdd}
xcmp2 ina inb st2 0 t0 t1 t2 t3 t4 vdd out2 vdd 0 comparator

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

.control
* Find the detector peak from its drive over the 16 codes
let drive = vector(16)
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

* Set the four codes around the peak, held within the range
let near = vector(4)
let near[0] = peak - 2
let near[1] = peak - 1
let near[2] = peak + 1
let near[3] = peak + 2
let k = 0
while k lt 4
  if near[k] lt 0
    let near[k] = 0
  end
  if near[k] gt 15
    let near[k] = 15
  end
  let k = k + 1
end
let c = near[0]
let q3b0 = c - 2 * floor(c / 2)
let q3b1 = floor(c / 2) - 2 * floor(c / 4)
let q3b2 = floor(c / 4) - 2 * floor(c / 8)
let q3b3 = floor(c / 8)
let c = near[1]
let q4b0 = c - 2 * floor(c / 2)
let q4b1 = floor(c / 2) - 2 * floor(c / 4)
let q4b2 = floor(c / 4) - 2 * floor(c / 8)
let q4b3 = floor(c / 8)
let c = near[2]
let q5b0 = c - 2 * floor(c / 2)
let q5b1 = floor(c / 2) - 2 * floor(c / 4)
let q5b2 = floor(c / 4) - 2 * floor(c / 8)
let q5b3 = floor(c / 8)
let c = near[3]
let q6b0 = c - 2 * floor(c / 2)
let q6b1 = floor(c / 2) - 2 * floor(c / 4)
let q6b2 = floor(c / 4) - 2 * floor(c / 8)
let q6b3 = floor(c / 8)
alterparam q3b0 = $&q3b0
alterparam q3b1 = $&q3b1
alterparam q3b2 = $&q3b2
alterparam q3b3 = $&q3b3
alterparam q4b0 = $&q4b0
alterparam q4b1 = $&q4b1
alterparam q4b2 = $&q4b2
alterparam q4b3 = $&q4b3
alterparam q5b0 = $&q5b0
alterparam q5b1 = $&q5b1
alterparam q5b2 = $&q5b2
alterparam q5b3 = $&q5b3
alterparam q6b0 = $&q6b0
alterparam q6b1 = $&q6b1
alterparam q6b2 = $&q6b2
alterparam q6b3 = $&q6b3

* Run the search steps with the tone
echo "running the search steps"
save v(det) v(xdut.ha) v(xdut.hb) v(cmp) v(out2) v(xcmp2.oa) v(xcmp2.ob)
alterparam mode = 0
reset
tran 100p 1.3u
let vsup = v(vdd)[0]

* Read the levels at each step end, B's frozen value and its value after the two strobes
let ends = vector(8)
let level = vector(8)
let hb_end = vector(8)
let k = 0
while k lt 8
  let t_end = 248n + 150n * k
  let t_from = t_end - 4n
  meas tran level_now avg v(det) from=$&t_from to=$&t_end
  meas tran hb_now find v(xdut.hb) at=$&t_end
  let level[k] = level_now
  let hb_end[k] = hb_now
  let k = k + 1
end
meas tran det_freeze_8 find v(det) at=325n
meas tran hb_frozen_8 find v(xdut.hb) at=326n
meas tran hb_strobed_8 find v(xdut.hb) at=399n
meas tran ha_start find v(xdut.ha) at=176n
meas tran ha_last find v(xdut.ha) at=1226n
meas tran hb_last find v(xdut.hb) at=1226n
meas tran level_quiet_top max v(det) from=150n to=1300n

* Bank kick at the freeze of the all-bits step, 7 to 8
let kick_mv = abs(det_freeze_8 - level[2]) * 1e3
let strobe_mv = abs(hb_strobed_8 - hb_frozen_8) / 2 * 1e3
let carried_mv = abs(ha_last - hb_last) * 1e3
let take_mv = 0
let k = 1
while k lt 7
  let error = abs(hb_end[k] - level[k]) * 1e3
  if error gt take_mv
    let take_mv = error
  end
  let k = k + 1
end

* Decisive step: the codes two and one away from the peak, worse side
let step_low = abs(level[4] - level[3]) * 1e3
let step_high = abs(level[6] - level[5]) * 1e3
let decisive_mv = step_low
if near[0] eq near[1]
  let decisive_mv = step_high
end
if step_high lt decisive_mv
  if near[2] ne near[3]
    let decisive_mv = step_high
  end
end
let k = 3
while k lt 7
  let c = near[k - 3]
  let lv = level[k]
  echo "code $&c level_v $&lv"
  let k = k + 1
end

* Trim step of the comparator copy at the detector level: thresholds at trim 16 and 24 by bisection
echo "bisecting the comparator thresholds"
alterparam mode = 1
alterparam tone_on = 0
let level_mid = level[4]
alterparam vcm = $&level_mid
let threshold = vector(2)
let t_int = 0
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
    tran 50p 44n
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
meas tran tlatch when osum=$&vlatch fall=1 from=20n
let tint = tlatch - 20.1n
if tint lt 0.2n
  let tint = 0.2n
end
alterparam tb3 = 0

* Comparator noise over the integration window, an estimate from .noise
let enbw = 1 / (2 * tint)
noise v(nouta,noutb) Vnin dec 50 1meg $&enbw
let noise_mv = inoise_total * 1e3

* Decision margin with two votes per decision
let errors_mv = lsb_mv / 2 + strobe_mv + carried_mv + take_mv + kick_mv + 3 * noise_mv / sqrt(2)
let decision_margin = decisive_mv / errors_mv
let top_v = level_quiet_top
echo "decisive_step_mv = $&decisive_mv"
echo "trim_residue_mv = $&lsb_mv"
echo "strobe_residue_mv = $&strobe_mv"
echo "carried_residue_mv = $&carried_mv"
echo "take_error_mv = $&take_mv"
echo "kick_mv = $&kick_mv"
echo "noise_mv = $&noise_mv"
echo "offset_16_mv = $&offset_16_mv"
echo "level_top_v = $&top_v"
echo "decision_margin = $&decision_margin"
.endc
.end
