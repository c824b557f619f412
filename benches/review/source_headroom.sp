log_lowpass node s at a static output of 0.3 I0 (review finding R1)
.options klu
.param i0 = 5u
.param idiff = {-0.7*i0}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {0.5*i0 + idiff/2}
iinn vdrive inn dc {0.5*i0 - idiff/2}
xdut vdd 0 ibias inp inn out log_lowpass

.control
op
let out_ratio = -i(vout) / @iref[dc]
let vs_low = v(xdut.s)
print out_ratio vs_low
.endc
.end
