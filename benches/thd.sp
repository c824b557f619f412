log_lowpass THD at a differential input of 0.5 I0 peak and fc/10, I0 = 5 uA
* KLU solves the extracted netlist several times faster than the default solver
.options klu
.param i0 = 5u
.param amplitude = {0.5*i0}
.param frequency = 115k

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {0.5*i0} ac 0.5 sin({0.5*i0} {amplitude/2} {frequency})
iinn vdrive inn dc {0.5*i0} ac 0.5 180 sin({0.5*i0} {-amplitude/2} {frequency})
xdut vdd 0 ibias inp inn out log_lowpass

.control
* cut-off of this run
ac dec 20 1k 10meg
let gain = -i(vout)
meas ac gain_db find vdb(gain) at=1k
let drop = vdb(gain) - gain_db + 3
meas ac fc_hz when drop=0 fall=1

* a quarter period to settle, as the filter's time constant is a sixtieth of
* a period, then one period to record at 128 steps
let thd_frequency = fc_hz / 10
let period = 1 / thd_frequency
let step = period / 128
let window_start = period / 4
let window_stop = 1.25 * period
set numdgt = 12
print thd_frequency window_start window_stop
alterparam frequency = $&thd_frequency
reset
option reltol = 1e-5
* one step past the window, as the stop time is rounded where it is substituted
let tran_stop = window_stop + step
tran $&step $&tran_stop 0 $&step
let output = -i(vout)
wrdata thd_record.txt output
.endc
.end
