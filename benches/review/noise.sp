log_lowpass output noise current at rest, 10 Hz to 1.725 MHz (1.5 times the 1.15 MHz target fc)
.param i0 = 5u

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {0.5*i0} ac 1
iinn vdrive inn dc {0.5*i0}
xdut vdd 0 ibias inp inn out log_lowpass
* one volt per ampere of output current, for the noise analysis
hsense sense 0 vout 1

.control
noise v(sense) iinp dec 50 10 1.725meg
setplot noise2
* ngspice gives the integrated noise as an rms figure, not a power
let noise_rms = onoise_total
print noise_rms
.endc
.end
