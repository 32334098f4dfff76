# Design failures

Each entry is a failure met while designing AMPCAL, with its cause and the fix that was made. Figures are from schematic simulations at tt unless another corner is named.

## Logic stuck in reset under d_cosim
The first co-simulation of the calibration logic never left reset and drove the reset code on the wrong pins. ngspice lists the bits of a d_cosim vector port from the top bit down, so the clock landed on the comparator input. The node lists in spice/ampcal.spice now name the top bit first, and a digital-only deck confirmed that CODE_EXT reaches CODE bit for bit.

## Noise figure of 88 dB
The first ac bench read the input-referred noise as a power density. ngspice gives noise spectra in V/sqrt(Hz), so the bench now squares inoise_spectrum before it divides by 4kT0Rs, with the port resistor made noiseless (noisy=0) so that only the added noise counts.

## Shallow S11 minimum between two codes
With Lg 12 nH and Ls 1.0 nH the S11 minimum fell between codes 4 and 5 and reached only -14.3 dB, because the real part of the input impedance, after the pad capacitance transforms it, was too low. Ls was raised to 1.4 nH and Lg lowered to 11 nH, which moved the minimum to code 7 at -25 dB and kept it at codes 6 to 9 over the five corners (ac bench, stub detector).

## Figures that signoff never read
The first benches printed names such as `ac.s11_min_code`. signoff takes the bench name from the configuration and reads only a bare name before the equals sign, so every bench now prints `s11_min_code = ...`.
