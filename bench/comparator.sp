AMPCAL comparator testbench

* Set the strobe timing and input common mode
.param tper=50n thigh=25n t0=400n khalf=22n
.param vcm=0.25

* Plan the strobes
* Strobes 0 to 3 alternate 1 mV, 4 to 7 alternate 0.1 mV, then each segment k, n, d, s is a ramp
* of n strobes from d in steps of s.
.param k1=8 n1=20 d1=-0.2m s1=20u
.param k2={k1+n1} n2=20 d2=-0.2m s2=20u
.param k3={k2+n2} n3=80 d3=-32m s3=0.4m
.param k4={k3+n3} n4=80 d4=0.2m s4=0.4m
.param k5={k4+n4} n5=4 d5=5m
.param tstop={t0+(k5+n5)*tper}
.csparam vsup={vdd} tper={tper} t0={t0} khalf={khalf} tstop={tstop}
.csparam k1={k1} n1={n1} d1={d1} s1={s1} k2={k2} n2={n2} d2={d2} s2={s2}
.csparam k3={k3} n3={n3} d3={d3} s3={s3} k4={k4} n4={n4} d4={d4} s4={s4} k5={k5}

* Feed the supplies
* The cell has its own source, so its current excludes the bench buffer.
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* Buffer the strobe
Vstrobe strobe_src 0 PULSE(0 {vdd} {t0} 100p 100p {thigh-100p} {tper})
xstrobe strobe strobe_src vdd 0 sg13g2_buf_1

* Hold enable low for the idle window
Ven en 0 PWL(0 0 150n 0 150.1n {vdd})

* Step the trim code from 32 to 0 to 63
Vtrim5 trim5 0 PWL(0 {vdd} {t0+k3*tper-khalf} {vdd} {t0+k3*tper-khalf+0.1n} 0 {t0+k4*tper-khalf} 0 {t0+k4*tper-khalf+0.1n} {vdd})
Vtrim4 trim4 0 PWL(0 0 {t0+k4*tper-khalf} 0 {t0+k4*tper-khalf+0.1n} {vdd})
Vtrim3 trim3 0 PWL(0 0 {t0+k4*tper-khalf} 0 {t0+k4*tper-khalf+0.1n} {vdd})
Vtrim2 trim2 0 PWL(0 0 {t0+k4*tper-khalf} 0 {t0+k4*tper-khalf+0.1n} {vdd})
Vtrim1 trim1 0 PWL(0 0 {t0+k4*tper-khalf} 0 {t0+k4*tper-khalf+0.1n} {vdd})
Vtrim0 trim0 0 PWL(0 0 {t0+k4*tper-khalf} 0 {t0+k4*tper-khalf+0.1n} {vdd})

* Swap for the second ramp and before each of the last three strobes
Vswap swap 0 PWL(0 0
+ {t0+k2*tper-khalf} 0 {t0+k2*tper-khalf+0.1n} {vdd}
+ {t0+k3*tper-khalf} {vdd} {t0+k3*tper-khalf+0.1n} 0
+ {t0+(k5+1)*tper-khalf} 0 {t0+(k5+1)*tper-khalf+0.1n} {vdd}
+ {t0+(k5+2)*tper-khalf} {vdd} {t0+(k5+2)*tper-khalf+0.1n} 0
+ {t0+(k5+3)*tper-khalf} 0 {t0+(k5+3)*tper-khalf+0.1n} {vdd})

* Build the differential input
Valt alt 0 PULSE(-1 1 {t0-khalf} 100p 100p {tper-0.2n} {2*tper})
Vamp amp 0 PWL(0 1m {t0+4*tper-khalf} 1m {t0+4*tper-khalf+0.1n} 0.1m {t0+k1*tper-khalf} 0.1m {t0+k1*tper-khalf+0.1n} 0)
Vramp ramp 0 PWL(0 0
+ {t0+k1*tper-khalf} 0 {t0+k1*tper-khalf+0.1n} {d1-s1*(khalf-2n)/tper}
+ {t0+(k2-1)*tper-2n} {d1+(n1-1)*s1}
+ {t0+k2*tper-khalf} {d1+(n1-1)*s1} {t0+k2*tper-khalf+0.1n} {d2-s2*(khalf-2n)/tper}
+ {t0+(k3-1)*tper-2n} {d2+(n2-1)*s2}
+ {t0+k3*tper-khalf} {d2+(n2-1)*s2} {t0+k3*tper-khalf+0.1n} {d3-s3*(khalf-2n)/tper}
+ {t0+(k4-1)*tper-2n} {d3+(n3-1)*s3}
+ {t0+k4*tper-khalf} {d3+(n3-1)*s3} {t0+k4*tper-khalf+0.1n} {d4-s4*(khalf-2n)/tper}
+ {t0+(k5-1)*tper-2n} {d4+(n4-1)*s4}
+ {t0+k5*tper-khalf} {d4+(n4-1)*s4} {t0+k5*tper-khalf+0.1n} {d5})
Bdiff diff 0 V = v(alt)*v(amp) + v(ramp)
Ea srca 0 vol='vcm + v(diff)/2'
Eb srcb 0 vol='vcm - v(diff)/2'

* Hold the inputs on floating capacitors
* The switches open 2 ns before each strobe, and INA stays open through the last segment, so the
* held level carries the kickback and the charge moved by each swap.
.model holdsw sw vt=0.5 vh=0.1 ron=100 roff=1e13
Vtrack track 0 PULSE(1 0 {t0-2n} 10p 10p {thigh+4n} {tper})
Vkeep keep 0 PWL(0 1 {t0+k5*tper-khalf+5n} 1 {t0+k5*tper-khalf+5.1n} 0)
Btracka tracka 0 V = min(v(track), v(keep))
Sa srca ina tracka 0 holdsw
Sb srcb inb track 0 holdsw
Cha ina 0 1p
Chb inb 0 1p

xdut ina inb strobe swap trim0 trim1 trim2 trim3 trim4 trim5 en out vdut 0 comparator

* Copy the preamplifier for the noise estimate
* ngspice devices are silent in transient, so the noise comes from .noise on this copy of the
* evaluation phase. Keep MB, RB, MT, M1 and M2 equal to the schematic. The drains are held at
* mid-swing and their currents give the differential output.
Vnv nvdd 0 {vdd}
XNMB nvb nvb nvdd nvdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68u ps=4.68u
XNRB nvb nnb 0 rppd w=0.5u l=160u m=1 b=0
XNMT ntail nvb nvdd nvdd sg13_lv_pmos w=48u l=0.26u ng=8 ad=9.12e-12 as=1.092e-11 pd=51.04u ps=63.64u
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
save v(strobe) v(out) v(diff) v(ina) v(inb) i(Vdut) v(xdut.oa) v(xdut.ob)
echo "running transient"
tran 1n $&tstop
let half = vsup/2

* Measure the supply current
echo "measuring supply current"
meas tran idle_avg avg i(Vdut) from=60n to=140n
meas tran out_idle find v(out) at=140n
let ta = t0
let tb = t0 + 4*tper
meas tran run_avg avg i(Vdut) from=$&ta to=$&tb

* Measure the decision delay
echo "measuring decision delay"
let ta = t0 + 2*tper - 1n
let tb = t0 + 3*tper - 1n
meas tran srise1 when v(strobe)=$&half rise=1 from=$&ta
meas tran orise1 when v(out)=$&half rise=1 from=$&ta
meas tran srise2 when v(strobe)=$&half rise=1 from=$&tb
meas tran ofall2 when v(out)=$&half fall=1 from=$&tb
let delay = max(orise1 - srise1, ofall2 - srise2)
let ta = t0 + 6*tper - 1n
let tb = t0 + 7*tper - 1n
meas tran srise3 when v(strobe)=$&half rise=1 from=$&ta
meas tran orise3 when v(out)=$&half rise=1 from=$&ta
meas tran srise4 when v(strobe)=$&half rise=1 from=$&tb
meas tran ofall4 when v(out)=$&half fall=1 from=$&tb
let delay_fine = max(orise3 - srise3, ofall4 - srise4)

* Measure the integration time
* The preamplifier integrates until the latch outputs leave VDD, and this sets the noise bandwidth.
let ta = t0 + 2*tper - 1n
let vlatch = 1.8*vsup
let osum = v(xdut.oa) + v(xdut.ob)
meas tran tlatch when osum=$&vlatch fall=1 from=$&ta
let tint = tlatch - srise1

* Find the threshold of each ramp
* The threshold is taken halfway between the last strobe before OUT changes and the first after it.
echo "measuring thresholds"
let kseg = vector(4)
let nseg = vector(4)
let dseg = vector(4)
let sseg = vector(4)
let kseg[0] = k1
let kseg[1] = k2
let kseg[2] = k3
let kseg[3] = k4
let nseg[0] = n1
let nseg[1] = n2
let nseg[2] = n3
let nseg[3] = n4
let dseg[0] = d1
let dseg[1] = d2
let dseg[2] = d3
let dseg[3] = d4
let sseg[0] = s1
let sseg[1] = s2
let sseg[2] = s3
let sseg[3] = s4
let thr = vector(4)
let j = 0
while j < 4
  let ta = t0 + (kseg[j] + 1)*tper - 1n
  let tb = t0 + (kseg[j] + nseg[j])*tper
  let tflip = 0
  if j = 1
    meas tran tflip when v(out)=$&half fall=1 from=$&ta to=$&tb
  else
    meas tran tflip when v(out)=$&half rise=1 from=$&ta to=$&tb
  end
  let kflip = floor((tflip - t0)/tper) - kseg[j]
  if kflip < 1
    echo "Error: ramp $&j has no threshold inside its window"
  end
  let thr[j] = dseg[j] + (kflip - 0.5)*sseg[j]
  let nj = nseg[j]
  echo "ramp $&j changes at strobe $&kflip of $&nj"
  let j = j + 1
end

* Measure the held level lost per swap
let ta = t0 + k5*tper - 3n
let tb = t0 + (k5 + 3)*tper - 3n
let dheld = v(ina) - v(inb)
meas tran dfa find dheld at=$&ta
meas tran dfb find dheld at=$&tb

* Print the transient figures
let c_delay = delay*1e9
let c_delay_fine = delay_fine*1e9
let c_tint = tint*1e9
let c_lsb = abs(thr[3] - thr[2])/63*1e3
let c_range = (thr[3] - thr[2])*1e3
let c_offset = (thr[0] - thr[1])/2*1e3
let c_swap = (thr[0] + thr[1])*1e3
let c_share = (dfa - dfb)/dfa/3*100
let c_idle = -idle_avg*1e6
let c_active = -run_avg*1e6
echo "delay_ns = $&c_delay"
echo "delay_fine_ns = $&c_delay_fine"
echo "tint_ns = $&c_tint"
echo "trim_lsb_mv = $&c_lsb"
echo "trim_range_mv = $&c_range"
echo "offset_mv = $&c_offset"
echo "swap_error_mv = $&c_swap"
echo "share_pct = $&c_share"
echo "idle_ua = $&c_idle"
echo "out_idle_v = $&out_idle"
echo "active_ua = $&c_active"

* Estimate the input-referred noise
* A boxcar of length tint has a noise bandwidth of 1/(2 tint), and the band starts at 1 MHz.
echo "running noise"
let enbw = 1/(2*tint)
delete all
noise v(nouta,noutb) Vnin dec 100 1meg $&enbw
let c_noise = inoise_total*1e3
echo "noise_mv = $&c_noise"
.endc
.end
