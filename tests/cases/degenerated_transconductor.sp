degenerated nfet pair: open for G_m and THD, and as a unity-feedback Gm-C low-pass for f_c and noise
.param i0 = 2u
.param r = 328k
.param vp = 0.493
.param c = 10p
.param common = 2
* the test sets i0, r, vp and c to its design from (3)

* open pair, driven differentially with V_p sin(wt)
vdo1 do1 0 {vdd}
vdo2 do2 0 {vdd}
vgo1 go1 0 dc {common} ac 0.5 sin({common} {vp/2} 1k)
vgo2 go2 0 dc {common} ac 0.5 180 sin({common} {-vp/2} 1k)
xo1 do1 go1 so1 so1 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10
xo2 do2 go2 so2 so2 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10
ro1 so1 tail_open {r}
ro2 so2 tail_open {r}
itail_open tail_open 0 {2*i0}

* low-pass, the drain current difference charges c and out drives the inverting gate
vdf1 df1 0 {vdd}
vdf2 df2 0 {vdd}
vin in 0 dc {common} ac 1
xf1 df1 in sf1 sf1 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10
xf2 df2 out sf2 sf2 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10
rf1 sf1 tail_filter {r}
rf2 sf2 tail_filter {r}
itail_filter tail_filter 0 {2*i0}
fout1 out 0 vdf1 1
fout2 0 out vdf2 1
cout out 0 {c}

.control
* supply of the open pair, all of it through the drain sources
op
let supply_current = -i(vdo1) - i(vdo2)
print supply_current

* G_m and f_c
ac dec 50 10 10meg
let differential_current = mag(i(vdo2) - i(vdo1))
meas ac transconductance find differential_current at=10
meas ac gain_low find vdb(out) at=10
let drop = vdb(out) - gain_low + 3
meas ac fc_hz when drop=0 fall=1

* output noise, with the flicker part of the filter pair apart
* A summary count of 1 keeps each generator's integrated noise in noise2.
noise v(out) vin dec 20 10 100meg 1
setplot noise2
let noise_rms = onoise_total
let flicker_rms = sqrt(onoise_total.m.xf1.msky130_fd_pr__nfet_g5v0d10v5.1overf^2 + onoise_total.m.xf2.msky130_fd_pr__nfet_g5v0d10v5.1overf^2)
print noise_rms flicker_rms

* THD of the open pair over the second period
set fourgridsize = 4096
tran 1u 2m 0 1u
let output_current = i(vdo2) - i(vdo1)
fourier 1k output_current
let thd_pct = thd11
print thd_pct
.endc
.end
