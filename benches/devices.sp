one transistor of a sizing file at two drain currents, slope and drain noise
* lanexp.devices fills in the fields in braces with str.format, so the bench
* can hold no brace expression of its own. Voltages are in V, currents in A.

vsource s 0 {source}
vdrain d 0 {drain}
vgate g s dc 0 ac 1
xdut d g s s {model} w={width} l={length} nf={fingers}
* the drain current in A as a voltage, positive for both kinds
hsense sense 0 vdrain {sign}

.control
* gate voltage and slope at the two currents
dc vgate 0 {gate_stop} {gate_step}
let slope = abs(deriv(v(sense)))
meas dc gate_low when v(sense)={current_low} cross=1
meas dc gate_high when v(sense)={current_high} cross=1
meas dc gm_low find slope when v(sense)={current_low} cross=1
meas dc gm_high find slope when v(sense)={current_high} cross=1
wrdata sweep.txt v(sense)

* drain noise at the high current
alter vgate dc = $&gate_high
op
let current_high = v(sense)
print current_high
noise v(sense) vgate dec 20 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
