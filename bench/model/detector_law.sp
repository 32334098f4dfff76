AMPCAL model fit: detector level at two tone amplitudes, for a Monte Carlo sample
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}

* Integrate the tone with the trapezoidal rule, since gear damps each peak and lowers a rectified level
.option method=trap

* Tone on the supply level through 50 ohm, off the clock grid; the amplitude steps by 8% at 120 ns
vamp amp 0 pwl(0 {a1} 120n {a1} 120.1n {a4} 220n {a4})
btone tone 0 v = {{vdd}} + v(amp) * sin(2 * 3.14159265358979 * 2.4403e9 * time)
rtone tone in 50

* Detector at the reference code, enabled from the start
vc0 c0 0 {b0}
vc1 c1 0 {b1}
vc2 c2 0 {b2}
vc3 c3 0 {b3}
ven en 0 {{vdd}}
xdet in c0 c1 c2 c3 en 0 det vdd 0 detector

.control
save v(det)
tran 30p 220n 0 {tmax}

* Level without the tone, then averaged over five tone periods before each step and 75 ns after it
meas tran quiet_v find v(det) at=0
meas tran level1_v avg v(det) from=115.9n to=120n
meas tran up75_v avg v(det) from=193.05n to=197.15n
meas tran level4_v avg v(det) from=215.9n to=220n
.endc
.end
