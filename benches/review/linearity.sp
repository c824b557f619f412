log_lowpass static transfer and THD at fc/10 for three amplitudes
* KLU solves the extracted netlist several times faster than the default solver
.options klu
.param i0 = 5u
.param amplitude = 0
.param frequency = 115k

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {0.5*i0} sin({0.5*i0} {amplitude/2} {frequency})
iinn vdrive inn dc {0.5*i0} sin({0.5*i0} {-amplitude/2} {frequency})
vsweep sweep 0 0
bdiff vdrive inp i = 0.5 * v(sweep)
bdiffn vdrive inn i = -0.5 * v(sweep)
xdut vdd 0 ibias inp inn out log_lowpass

.control
* static transfer, one volt of sweep is one ampere of differential input
dc vsweep -4.5e-6 4.5e-6 0.25e-6
wrdata static_transfer.txt -i(vout)

* transients of eight periods with the sweep back at zero, THD from the last one
set fourgridsize = 2048
option reltol = 1e-5
foreach peak 2.5e-6 3.5e-6 4.5e-6
  alterparam amplitude = $peak
  reset
  tran 5n 69.57u 0 5n
  echo "amplitude $peak"
  fourier 115k -i(vout)
end
.endc
.end
