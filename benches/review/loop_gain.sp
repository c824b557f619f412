log_lowpass loop gain of the level shifter, broken at the gate of M7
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

* Middlebrook's double injection at the break, so that the gate load of M7
* stays on D5 (run.py renames the gate of M7 to d5_loop)
vloop xdut.d5_loop xdut.d5 dc 0 ac 1
iloop 0 xdut.d5 dc 0 ac 0

.control
* rest, then outputs of 0.35 I0 and 1.65 I0
set labels = ( rest low high )
let step = 0
foreach difference 0 -3.25e-6 3.25e-6
  let step = step + 1
  set label = $labels[$&step]
  alterparam idiff = $difference
  reset

  * voltage injection
  alter vloop ac = 1
  alter iloop ac = 0
  ac dec 50 10 1g
  let voltage_ratio = -v(xdut.d5) / v(xdut.d5_loop)

  * current injection
  alter vloop ac = 0
  alter iloop ac = 1
  ac dec 50 10 1g
  let current = i(vloop)
  let vr = ac1.voltage_ratio
  let loop = (vr * (1 + current) + current) / (1 - current - vr * current)

  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac loop_dc_db find loop_db at=10
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  let phase_margin = 180 + phase_at_unity
  echo "loop_dc_db_$label = $&loop_dc_db"
  echo "unity_hz_$label = $&unity_hz"
  echo "phase_margin_$label = $&phase_margin"
  destroy all
end
.endc
.end
