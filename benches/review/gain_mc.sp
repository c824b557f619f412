log_lowpass passband gain over mismatch samples, one circuit load each
* the corner must be a mismatch section of the kit's library, such as tt_mm
.options klu
.param i0 = 5u
.param samples = 20
.param first_seed = 1
.csparam samples = {samples}
.csparam first_seed = {first_seed}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {0.5*i0} ac 0.5
iinn vdrive inn dc {0.5*i0} ac 0.5 180
xdut vdd 0 ibias inp inn out log_lowpass

.control
* mc_source loads the circuit again and draws each agauss afresh from the seed
let sample = 1
dowhile sample <= samples
  let seed = first_seed + sample - 1
  setseed $&seed
  mc_source
  ac lin 1 1k 1k
  let gain = -i(vout)
  let gain_db = vdb(gain)
  echo "gain_db_$&sample = $&gain_db"
  destroy all
  let sample = sample + 1
end
.endc
.end
