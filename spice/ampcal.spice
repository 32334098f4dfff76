* AMPCAL top level

* Analog path and calibration blocks, controls as ports
.subckt ampcal_analog RFIN SRC OUT BC0 BC1 BC2 BC3 FSH DEN QUIET TRKA TRKB STROBE SWAP TR0 TR1 TR2 TR3 TR4 TR5 CEN CMP DET VDD VSS
xcore RFIN G SRC OUT VB VCAS VDD VSS lna_core
xbank G SRC BC0 BC1 BC2 BC3 VDD VSS cap_bank
xbias FSH G VB VCAS VDD VSS bias
xdet OUT BC0 BC1 BC2 BC3 DEN QUIET DET VDD VSS detector
xhold DET TRKA TRKB HA HB VDD VSS sample_hold
xcmp HA HB STROBE SWAP TR0 TR1 TR2 TR3 TR4 TR5 CEN CMP VDD VSS comparator
.ends ampcal_analog

* Whole IP with the calibration logic
.subckt ampcal RFIN SRC OUT VDD VSS CLK RST_N CAL_EN CODE_EXT0 CODE_EXT1 CODE_EXT2 CODE_EXT3
+ CODE0 CODE1 CODE2 CODE3 DONE CAL_OK
xanalog RFIN SRC OUT BC0 BC1 BC2 BC3 FSH DEN QUIET TRKA TRKB STROBE SWAP TR0 TR1 TR2 TR3 TR4 TR5 CEN CMP DET VDD VSS
+ ampcal_analog

* Bridge the logic's ports; ngspice lists a vector's bits from the top one down
ain [CLK RST_N CAL_EN CODE_EXT0 CODE_EXT1 CODE_EXT2 CODE_EXT3 CMP]
+ [dclk drst dcal dext0 dext1 dext2 dext3 dcmp] ampcal_in
alogic [dcmp dext3 dext2 dext1 dext0 dcal drst dclk]
+ [dtake dtr5 dtr4 dtr3 dtr2 dtr1 dtr0 dswap dstrobe dtrkb dtrka dcen dquiet dden dfsh dcalok ddone dc3 dc2 dc1 dc0] ampcal_logic
aout [dtake dtr5 dtr4 dtr3 dtr2 dtr1 dtr0 dswap dstrobe dtrkb dtrka dcen dquiet dden dfsh dcalok ddone dc3 dc2 dc1 dc0]
+ [TAKE TR5 TR4 TR3 TR2 TR1 TR0 SWAP STROBE TRKB TRKA CEN QUIET DEN FSH OK DN BC3 BC2 BC1 BC0] ampcal_out
.model ampcal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model ampcal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model ampcal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/cal_search.vvp"]

* Drive the output pins
xbuf0 CODE0 BC0 VDD VSS sg13g2_buf_1
xbuf1 CODE1 BC1 VDD VSS sg13g2_buf_1
xbuf2 CODE2 BC2 VDD VSS sg13g2_buf_1
xbuf3 CODE3 BC3 VDD VSS sg13g2_buf_1
xbufd DONE DN VDD VSS sg13g2_buf_1
xbufk CAL_OK OK VDD VSS sg13g2_buf_1
.ends ampcal
