log_lowpass tuning and supply over I0 = 0.5, 1, 2 and 5 uA
* KLU solves the extracted netlist several times faster than the default solver.
* From a nodeset, the default reltol leaves a subthreshold gate millivolts off,
* which moved f_c at 0.5 uA by 1.5 % at ss and -40 C.
.options klu reltol=1e-5
.param i0 = 5u

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {0.5*i0} ac 0.5
iinn vdrive inn dc {0.5*i0} ac 0.5 180
xdut vdd 0 ibias inp inn out log_lowpass

.control
set bias = ( 0.5e-6 1e-6 2e-6 5e-6 )
set supply_ratios = ( )
set input_ratios = ( )
set slopes = ( )

* the sources are altered rather than the parameter, as the reset that
* alterparam needs re-reads the extracted netlist for over a second
foreach value $bias
  let half = 0.5 * $value
  alter iref dc = $value
  alter iinp dc = half
  alter iinn dc = half

  * supply at rest
  op
  let supply_ratio = -i(vdd) / $value
  let input_ratio = (-i(vdd) - i(vdrive)) / $value
  let output_ratio = -i(vout) / $value
  print supply_ratio input_ratio output_ratio
  set supply_ratios = ( $supply_ratios $&supply_ratio )
  set input_ratios = ( $input_ratios $&input_ratio )

  * cut-off over bias
  ac dec 50 1k 10meg
  let gain = -i(vout)
  meas ac gain_1k find vdb(gain) at=1k
  let drop = vdb(gain) - gain_1k + 3
  meas ac fc when drop=0 fall=1
  let slope = fc / $value
  print slope
  set slopes = ( $slopes $&slope )
end

* figures
let supply_ratio_max = 0
foreach ratio $supply_ratios
  if $ratio > supply_ratio_max
    let supply_ratio_max = $ratio
  end
end
let supply_with_inputs_ratio_max = 0
foreach ratio $input_ratios
  if $ratio > supply_with_inputs_ratio_max
    let supply_with_inputs_ratio_max = $ratio
  end
end
let reference = $slopes[4]
let prop_err_pct = 0
foreach slope $slopes
  let error = 100 * abs($slope / reference - 1)
  if error > prop_err_pct
    let prop_err_pct = error
  end
end
print prop_err_pct supply_ratio_max supply_with_inputs_ratio_max
.endc
.end
