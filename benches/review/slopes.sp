log_lowpass gate and source slopes of the core devices at rest
* KLU solves the extracted netlist several times faster than the default solver
.options klu
.param i0 = 5u

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {0.5*i0}
iinn vdrive inn dc {0.5*i0}
xdut vdd 0 ibias inp inn out log_lowpass
iprobe 0 xdut.x dc 0 ac 0

.control
op

* I_D/g_m is n U_T, and I_D/g_s is the source's own slope voltage
let m3_gate_mv = 1000 * @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm]
let m5_gate_mv = 1000 * @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[gm]
let m6_gate_mv = 1000 * @m.xdut.xm6.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xdut.xm6.msky130_fd_pr__nfet_g5v0d10v5[gm]
let m3_source_mv = 1000 * @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] / (@m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gmbs] + @m.xdut.xm3.msky130_fd_pr__nfet_g5v0d10v5[gds])
let m5_source_mv = 1000 * @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[id] / (@m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[gm] + @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[gmbs] + @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[gds])
let m5_gate_ff = 1e15 * @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let m6_gate_ff = 1e15 * @m.xdut.xm6.msky130_fd_pr__nfet_g5v0d10v5[cgg]
print m3_gate_mv m5_gate_mv m6_gate_mv m3_source_mv m5_source_mv m5_gate_ff m6_gate_ff

* conductance and capacitance on x from a current driven into it
alter iprobe ac = 1
ac dec 20 100 100meg
meas ac impedance_1k find vm(xdut.x) at=1k
meas ac reactance_10meg find vi(xdut.x) at=10meg
let x_conductance_us = 1e6 / impedance_1k
let x_capacitance_pf = -1e12 / (2 * pi * 10e6 * reactance_10meg)
print x_conductance_us x_capacitance_pf
.endc
.end
