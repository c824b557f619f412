log_lowpass output noise current at rest, 10 Hz to 1.5 fc
.param i0 = 5u
* 1.5 times the 1.15 MHz target fc, to be set to 1.5 times the fc of the point run
.param band_high = 1.725meg
.csparam i0 = {i0}
.csparam band_high = {band_high}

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
op
let supply_ratio = -i(vdd) / i0
print supply_ratio
* a summary count of 1 keeps each device's integrated noise in noise2
noise v(sense) iinp dec 50 10 $&band_high 1
setplot noise2
* ngspice gives the integrated noise as an rms figure, not a power
let noise_rms = onoise_total
print noise_rms
print all
.endc
.end
