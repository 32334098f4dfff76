AMPCAL detector and sample-and-hold bench

* Feed each block from its own supply so the detector current is read alone
vdet vddd 0 {vdd}
vhold vdds 0 {vdd}
vlogic vddl 0 {vdd}

* Drive IN like the LNA tank: a tone on VDD through 50 ohm, off the 20 MHz clock grid
vamp amp 0 pwl(0 0.3 180n 0.3 180.1n 0.303 300n 0.303 300.1n 0.3
+ 540n 0.3 540.1n 0.45 700n 0.45 700.1n 0)
btone tone 0 v = {vdd} + v(amp)*sin(2*3.14159265358979*2.4403e9*time)
rport tone in 50

* Step the code 0, 7, 8, 7, 0, 15, 7. Code 0 comes first because an off bank node
* has no DC path and the operating point would leave it at an arbitrary level.
vcode0 c0s 0 pwl(0 0 10n 0 10.1n {vdd} 180n {vdd} 180.1n 0 300n 0 300.1n {vdd} 420n {vdd} 420.1n 0 480n 0 480.1n {vdd})
vcode1 c1s 0 pwl(0 0 10n 0 10.1n {vdd} 180n {vdd} 180.1n 0 300n 0 300.1n {vdd} 420n {vdd} 420.1n 0 480n 0 480.1n {vdd})
vcode2 c2s 0 pwl(0 0 10n 0 10.1n {vdd} 180n {vdd} 180.1n 0 300n 0 300.1n {vdd} 420n {vdd} 420.1n 0 480n 0 480.1n {vdd})
vcode3 c3s 0 pwl(0 0 180n 0 180.1n {vdd} 300n {vdd} 300.1n 0 480n 0 480.1n {vdd} 600n {vdd} 600.1n 0)
ven ens 0 pwl(0 {vdd} 1180n {vdd} 1180.1n 0)
vquiet qs 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
vtrka tas 0 pwl(0 {vdd} 680n {vdd} 680.1n 0)
vtrkb tbs 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 600n 0 600.1n {vdd} 680n {vdd} 680.1n 0)

* Buffer the controls
xb0 c0 c0s vddl 0 sg13g2_buf_1
xb1 c1 c1s vddl 0 sg13g2_buf_1
xb2 c2 c2s vddl 0 sg13g2_buf_1
xb3 c3 c3s vddl 0 sg13g2_buf_1
xb4 en ens vddl 0 sg13g2_buf_1
xb5 quiet qs vddl 0 sg13g2_buf_1
xb6 trka tas vddl 0 sg13g2_buf_1
xb7 trkb tbs vddl 0 sg13g2_buf_1

* Place the cells
xdet in c0 c1 c2 c3 en quiet det vddd 0 detector
xhold det trka trkb ha hb vdds 0 sample_hold

.save v(det) v(ha) v(hb) v(xdet.g) i(vdet) @n.xdet.xm20.nsg13_lv_nmos[ids]

* Integrate the tone with the trapezoidal rule, since gear damps each peak and lowers a rectified level
.option method=trap
.param tmax=15p
.tran 30p 1230n 0 {tmax}

* Measure the quiet level and the level with the tone, code 7, 300 mV
.meas tran quiet_v avg v(det) from=40n to=60n
.meas tran tone_v avg v(det) from=150n to=180n
.meas tran dc_change_mv param='(tone_v-quiet_v)*1e3'

* Read the tone ripple over the last five tone periods before 180 ns. The level still settles
* by about 0.35 mV over 160 to 180 ns, so the drift across the five periods is taken out.
.meas tran settle_160_v avg v(det) from=158n to=160n
.meas tran settle_180_v avg v(det) from=178n to=180n
.meas tran drift_20ns_mv param='(settle_180_v-settle_160_v)*1e3'
.meas tran ripple_span pp v(det) from=177.95107n to=180n
.meas tran ripple_first avg v(det) from=177.95107n to=178.36086n
.meas tran ripple_last avg v(det) from=179.59021n to=180n
.meas tran ripple_pp param='ripple_span-abs(ripple_last-ripple_first)'
.meas tran ripple_pct param='ripple_pp/tone_v*100'
.meas tran hold_span pp v(ha) from=177.95107n to=180n
.meas tran hold_first avg v(ha) from=177.95107n to=178.36086n
.meas tran hold_last avg v(ha) from=179.59021n to=180n
.meas tran hold_ripple_uv param='(hold_span-abs(hold_last-hold_first))*1e6'
.meas tran supply_a avg i(vdet) from=100n to=180n
.meas tran current_ua param='-supply_a*1e6'

* Read the follower's own current, designed for 9 uA at every corner
.meas tran follower_a avg @n.xdet.xm20.nsg13_lv_nmos[ids] from=100n to=180n
.meas tran follower_ua param='follower_a*1e6'
.meas tran follower_dev_pct param='(follower_ua/9-1)*100'

* Step one code up with 1% more tone at 180 ns and back at 300 ns.
* The strobe values average five tone periods, so the ripple is left out.
.meas tran up_strobe avg v(det) from=239n to=241.049n
.meas tran up_final avg v(det) from=280n to=300n
.meas tran down_strobe avg v(det) from=359n to=361.049n
.meas tran down_final avg v(det) from=400n to=420n
.meas tran step_mv param='(up_final-tone_v)*1e3'
.meas tran settle_up_mv param='(up_strobe-up_final)*1e3'
.meas tran settle_down_mv param='(down_strobe-down_final)*1e3'
.meas tran settle_err_mv param='abs(settle_up_mv) > abs(settle_down_mv) ? settle_up_mv : settle_down_mv'

* Read the same steps where the logic freezes a level, 75 ns after the code change
.meas tran up_freeze avg v(det) from=252.951n to=255n
.meas tran down_freeze avg v(det) from=372.951n to=375n
.meas tran freeze_up_mv param='(up_freeze-up_final)*1e3'
.meas tran freeze_down_mv param='(down_freeze-down_final)*1e3'
.meas tran freeze_err_mv param='abs(freeze_up_mv) > abs(freeze_down_mv) ? freeze_up_mv : freeze_down_mv'

* Compare the tone at the rectifier gate, code 15 over code 0
.meas tran gate0_pp pp v(xdet.g) from=460n to=480n
.meas tran gate15_pp pp v(xdet.g) from=520n to=540n
.meas tran gain_ratio param='gate15_pp/gate0_pp'
.meas tran gate7_pp pp v(xdet.g) from=160n to=180n
.meas tran divider_gain7 param='gate7_pp/0.6'

* Find the highest level (code 15, 450 mV) and the change at 450 mV, code 7
.meas tran det_max_v avg v(det) from=580n to=600n
.meas tran tone450_v avg v(det) from=660n to=680n
.meas tran dc_change_450_mv param='(tone450_v-quiet_v)*1e3'

* Open both branches together at 680 ns, then stop the tone.
* The droop is read over 490 ns and scaled to 2 us, since the leakage is steady.
.meas tran hold_a find v(ha) at=690n
.meas tran hold_b find v(hb) at=690n
.meas tran hold_pedestal_diff_mv param='(hold_a-hold_b)*1e3'
.meas tran track_before avg v(det) from=670n to=680n
.meas tran hold_pedestal_mv param='(hold_a-track_before)*1e3'
.meas tran hold_a_late find v(ha) at=1180n
.meas tran hold_droop_mv param='(hold_a_late-hold_a)*1e3*2000/490'

* Disable the detector
.meas tran off_v avg v(det) from=1210n to=1230n
.meas tran off_supply_a avg i(vdet) from=1210n to=1230n
.meas tran off_current_ua param='-off_supply_a*1e6'

.end
