nfet_g5v0d10v5 gate slope voltage I/g_m at I0, bulk on source, no degeneration
.param i0 = 2u

vdrain drain 0 {vdd}
vgate gate 0 2
xm drain gate source source sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10
isource source 0 {i0}

.control
op
let slope_voltage = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[id] / @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm]
print slope_voltage
.endc
.end
