log_lowpass ac response and admittance of x at I0 = 5 uA
* KLU solves the extracted netlist several times faster than the default solver
.options klu
.param i0 = 5u
.param icm = {0.5*i0}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {icm} ac 0.5
iinn vdrive inn dc {icm} ac 0.5 180
xdut vdd 0 ibias inp inn out log_lowpass
iprobe 0 xdut.x dc 0 ac 0

.control
ac dec 50 1k 10meg
let gain = -i(vout)
meas ac gain_db find vdb(gain) at=1k
let drop = vdb(gain) - gain_db + 3
meas ac fc_hz when drop=0 fall=1

* admittance of x with the inputs at rest, capacitance written for benches/admittance.py
alter iinp ac = 0
alter iinn ac = 0
alter iprobe ac = 1
ac dec 20 1k 1g
let admittance = 1 / v(xdut.x)
let conductance = real(admittance)
let capacitance = imag(admittance) / (2 * pi * frequency)
meas ac g_x find conductance at=1k
meas ac c_eff find capacitance at=1k
wrdata admittance.txt capacitance
.endc
.end
