AMPCAL model: detector level and S11 per code, then one search of the loop from reset release
.include {card}
.include {loop}
.temp {temp}
.option seed={seed}
.param vdd={vdd}
vdd vdd 0 {{vdd}}

* Detector level and S11 per code on a model of its own, tone on, enabled
nlevel lport lout c0 c1 c2 c3 on 0 tone 0 level ampcal_fit
vlsrc lsrc 0 dc 0 ac 2
rlport lsrc lport 50
von on 0 1
vtone tone 0 {tone}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0

* Loop with the clock from 10 ns, reset released at 200 ns
vclk clk 0 pulse(0 {{vdd}} 10n 0.5n 0.5n 24.5n 50n)
vrst rst 0 pwl(0 0 200n 0 200.5n {{vdd}})
xloop clk rst vdd 0 0 0 0 k0 k1 k2 k3 done calok det ha hb cmp model_loop tone={tone} shift={shift}
+ threshold={threshold} lsb={lsb} noise={noise} pedestal_a={pedestal_a} pedestal_b={pedestal_b}
+ residue_a={residue_a} residue_b={residue_b} cflying={cflying} ccouple={ccouple}

.control
pre_osdi {osdi}
let code = 0
let bit = 0
let value = 0
while code lt 16
  let bit = code - 2 * floor(code / 2)
  alter vc0 dc = $&bit
  let bit = floor(code / 2) - 2 * floor(code / 4)
  alter vc1 dc = $&bit
  let bit = floor(code / 4) - 2 * floor(code / 8)
  alter vc2 dc = $&bit
  let bit = floor(code / 8)
  alter vc3 dc = $&bit
  op
  let value = v(level)
  echo "model_level_v_$&code = $&value"
  destroy
  ac lin 1 2.44e9 2.44e9
  let value = db(v(lport) - 1)
  echo "model_s11_db_$&code = $&value"
  destroy
  let code = code + 1
end

* Search until DONE, then 100 ns more for the code to settle
save v(k0) v(k1) v(k2) v(k3) v(done) v(calok) v(det) v(ha) v(hb)
stop when v(done) > {half}
tran 0.2n 4u 0 {step}
let tdone = time[length(time) - 1]
delete all
let tend = tdone + 100n
stop when time > $&tend
resume
let last = length(time) - 1
let final = (v(k0)[last] + 2 * v(k1)[last] + 4 * v(k2)[last] + 8 * v(k3)[last]) / {vdd}
let ok = v(calok)[last] / {vdd}
let clocks = (tdone - 200n) / 50n
echo "model_final_code = $&final"
echo "model_cal_ok = $&ok"
echo "model_clocks = $&clocks"
wrdata search.txt v(det) v(ha) v(hb) v(k0) v(k1) v(k2) v(k3) v(done)
.endc
.end
