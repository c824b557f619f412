log_lowpass loop gain of the level shifter, opened at the gate of M7
* KLU solves the extracted netlist several times faster than the default solver
.options klu
.param i0 = 5u
.param idiff = 0

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {0.5*i0 + idiff/2}
iinn vdrive inn dc {0.5*i0 - idiff/2}
xdut vdd 0 ibias inp inn out log_lowpass

.control
* rest, then outputs of 0.35 I0 and 1.65 I0
foreach difference 0 -3.25e-6 3.25e-6
  alterparam idiff = $difference
  reset
  ac dec 50 10 1g
  let loop = -v(xdut.d5) / v(xdut.d5_loop)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac loop_dc_db find loop_db at=10
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  let phase_margin = 180 + phase_at_unity
  echo "difference $difference"
  print loop_dc_db unity_hz phase_margin
end
.endc
.end
