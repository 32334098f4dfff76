AMPCAL model fit: detector level against the tone amplitude, and its settling after a 1% step
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}

* Integrate the tone with the trapezoidal rule, since gear damps each peak and lowers a rectified level
.option method=trap

* Tone on the supply level through 50 ohm, off the clock grid; the amplitude steps every 100 ns from 160 ns
vamp amp 0 pwl(0 {a1} 160n {a1} 160.1n {a2} 260n {a2} 260.1n {a1} 360n {a1} 360.1n {a4} 460n {a4})
btone tone 0 v = {{vdd}} + v(amp) * sin(2 * 3.14159265358979 * 2.4403e9 * time)
rtone tone in 50

* Detector at the reference code, quiet for the first 60 ns
vc0 c0 0 {b0}
vc1 c1 0 {b1}
vc2 c2 0 {b2}
vc3 c3 0 {b3}
ven en 0 {{vdd}}
vqs qs 0 pwl(0 {{vdd}} 60n {{vdd}} 60.1n 0)
xqs quiet qs vdd 0 sg13g2_buf_1
xdet in c0 c1 c2 c3 en quiet det vdd 0 detector

.control
save v(det)
tran 30p 460n 0 {tmax}
let period = 1 / 2.4403e9
let window = 5 * period

* Level averaged over five tone periods ending at each time, and 75 ns after each 1% step
meas tran quiet_v avg v(det) from=55.9n to=60n
meas tran level1_v avg v(det) from=155.9n to=160n
meas tran up75_v avg v(det) from=233.05n to=237.15n
meas tran level2_v avg v(det) from=255.9n to=260n
meas tran down75_v avg v(det) from=333.05n to=337.15n
meas tran level1b_v avg v(det) from=355.9n to=360n
meas tran level4_v avg v(det) from=455.9n to=460n
.endc
.end
