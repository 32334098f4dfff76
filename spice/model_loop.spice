* AMPCAL model loop

* Ports and parameters of model_loop
* | port | direction | meaning |
* | CLK, RST_N, CAL_EN, CODE_EXT0 to CODE_EXT3 | in | as on the IP, decided at vdd/2 |
* | CODE0 to CODE3, DONE, CAL_OK | out | as on the IP, 0 V or vdd |
* | DET | out | detector level of the model (V) |
* | HA, HB | out | the two held levels (V) |
* | CMP | out | comparator decision, 0 V or vdd |
* | parameter | default | meaning |
* | vdd | {vdd} | logic swing of the ports |
* | tone | 0.1 | open-circuit amplitude of the 50 ohm tone source (V); -16 dBm available is 0.1 V |
* | shift | 0 | Ct offset of the model (fF); moves the S11 minimum and the detector peak by about shift/17.5 codes |
* | threshold | 0 | comparator threshold at trim code 32 (V), input A minus input B after the swap |
* | lsb | 0.28m | threshold step per trim code (V); a higher code raises the threshold |
* | noise | 0 | rms decision noise (V), a new gaussian value every 50 ns from trrandom, seeded by .option seed |
* | pedestal_a, pedestal_b | 0 | step of HA and HB when their branch stops tracking (V) |
* | residue_a, residue_b | 0 | step of HA and HB at every strobe while held (V) |
* | cflying | 0 | comparator gate capacitance that the swap hands from one hold to the other (F) |
* | ccouple | 0 | coupling between HA and HB through the comparator's input pair (F) |
* The model card ampcal_fit must be defined by the testbench, and the OSDI file loaded with pre_osdi.
* Digital nodes inside follow the logic's vector order of logic/cal_search_cosim.sv.

.subckt model_loop CLK RST_N CAL_EN CODE_EXT0 CODE_EXT1 CODE_EXT2 CODE_EXT3 CODE0 CODE1 CODE2 CODE3 DONE CAL_OK
+ DET HA HB CMP vdd={vdd} tone=0.1 shift=0 threshold=0 lsb=0.28m noise=0 pedestal_a=0 pedestal_b=0
+ residue_a=0 residue_b=0 cflying=0 ccouple=0

* Bridge the logic's inputs
ain [CLK RST_N CAL_EN CODE_EXT0 CODE_EXT1 CODE_EXT2 CODE_EXT3]
+ [dclk drst dcal dext0 dext1 dext2 dext3] loop_in
.model loop_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* Search logic through d_cosim (Verilator build)
alogic [dcmp dext3 dext2 dext1 dext0 dcal drst dclk]
+ [dtake dtr5 dtr4 dtr3 dtr2 dtr1 dtr0 dswap dstrobe dtrkb dtrka dcen dquiet dden dfsh dcalok ddone dc3 dc2 dc1 dc0] loop_logic
.model loop_logic d_cosim simulation="$ROOT/build/logic/cal_search_cosim.so"

* Drive the ports and the model's logic inputs (0 and 1 V)
aport [dc0 dc1 dc2 dc3 ddone dcalok dcmp] [CODE0 CODE1 CODE2 CODE3 DONE CAL_OK CMP] loop_port
.model loop_port dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
aunit [dc0 dc1 dc2 dc3 dden dquiet dtrka dtrkb dswap dtr0 dtr1 dtr2 dtr3 dtr4 dtr5]
+ [b0 b1 b2 b3 den quiet ta tb swap t0 t1 t2 t3 t4 t5] loop_unit
.model loop_unit dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* Model of the LNA and detector at envelope level, without its RF branches, tone as an input
rport port 0 50
vtone tone 0 {tone}
vshift shift 0 {shift}
nlna port out b0 b1 b2 b3 den quiet tone shift DET ampcal_fit rf=0

* Hold branches: a switch and 1 pF each
sa DET HA ta 0 loop_switch
sb DET HB tb 0 loop_switch
ca HA 0 1p
cb HB 0 1p

* Comparator gates: each swap hands them from one hold to the other, break before make
bswapn swapn 0 v = 1 - v(swap)
cga ga 0 {cflying + 1e-18}
cgb gb 0 {cflying + 1e-18}
sga1 ga HA swapn 0 loop_gate
sga2 ga HB swap 0 loop_gate
sgb1 gb HB swapn 0 loop_gate
sgb2 gb HA swap 0 loop_gate
.model loop_gate sw vt=0.6 vh=0 ron=100 roff=1e13
cab HA HB {ccouple + 1e-18}
.model loop_switch sw vt=0.5 vh=0 ron=2k roff=1e13

* Pedestal when a branch stops tracking, residue at every strobe: a 1 ns current pulse that puts the step's charge on the 1 pF
adelaya dtrka dtrka_late loop_delay
adelayb dtrkb dtrkb_late loop_delay
adelaya2 dtrka_late dtrka_later loop_pulse
adelayb2 dtrkb_late dtrkb_later loop_pulse
.model loop_delay d_buffer rise_delay=0.5n fall_delay=0.5n
aresidue dstrobe dstrobe_late loop_residue
aresidue2 dstrobe_late dstrobe_later loop_pulse
.model loop_residue d_buffer rise_delay=3n fall_delay=3n
.model loop_pulse d_buffer rise_delay=1n fall_delay=1n
ainva dtrka_late dtrka_open loop_not
ainvb dtrkb_late dtrkb_open loop_not
ainvs dstrobe_later dstrobe_done loop_not
.model loop_not d_inverter rise_delay=1p fall_delay=1p
apulsea [dtrka_open dtrka_later] dpeda loop_and
apulseb [dtrkb_open dtrkb_later] dpedb loop_and
apulses [dstrobe_late dstrobe_done] dres loop_and
.model loop_and d_and rise_delay=1p fall_delay=1p
apulse [dpeda dpedb dres] [peda pedb res] loop_unit
bpa 0 HA i = {pedestal_a} * 1p / 1n * v(peda)
bpb 0 HB i = {pedestal_b} * 1p / 1n * v(pedb)
bra 0 HA i = {residue_a} * 1p / 1n * v(res)
brb 0 HB i = {residue_b} * 1p / 1n * v(res)

* Comparator: threshold set by the trim code, seeded noise, decided at the strobe and latched
vnoise nz 0 dc 0 trrandom(2 50n 0 {noise} 0)
bdec dec 0 v = (v(swap) > 0.5 ? v(HB) - v(HA) : v(HA) - v(HB)) + v(nz)
+ - {threshold} - {lsb} * (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5) - 32)
adec [dec] [ddec] loop_sign
.model loop_sign adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
* Decide 2 ns after the strobe rises, after the pedestal of the branch that stopped tracking at the same edge
adecide dstrobe dstrobe_decide loop_decide
.model loop_decide d_buffer rise_delay=2n fall_delay=2n
alatch ddec dstrobe_decide null null dcmp dcmpn loop_latch
.model loop_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n
.ends model_loop
