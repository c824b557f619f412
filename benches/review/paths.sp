log_lowpass delay account of node X and the nodes behind it, at rest
* run through run.py --split-x, which gives each device terminal on X its own
* net x_NAME so that the current of each path can be sensed
.options klu
.param i0 = 5u

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
vout out 0 {vdd/2}
iref ibias 0 {i0}
iinp vdrive inp dc {0.5*i0}
iinn vdrive inn dc {0.5*i0}
xdut vdd 0 ibias inp inn out log_lowpass

* path senses, current into each path from x
vs_m4 xdut.x xdut.x_m4 dc 0
vs_m5 xdut.x xdut.x_m5 dc 0
vs_m6 xdut.x xdut.x_m6 dc 0
vs_md xdut.x xdut.x_md dc 0
vs_po xdut.x xdut.x_po dc 0
vs_mim xdut.x xdut.x_mim dc 0

* probes, one driven at a time
iprobe_x 0 xdut.x dc 0 ac 0
iprobe_s 0 xdut.s dc 0 ac 0
iprobe_d5 0 xdut.d5 dc 0 ac 0
iprobe_d5_low 0 xdut.d5_low dc 0 ac 0
iprobe_p3 0 xdut.p3 dc 0 ac 0
iprobe_p3_low 0 xdut.p3_low dc 0 ac 0

.control
* capacitance Im(Y)/w and conductance Re(Y) of each path at 1 kHz and 20 MHz;
* the difference of the two capacitances is the negative capacitance of the path
alter iprobe_x ac = 1
ac dec 20 1k 1g
let w = 2 * pi * frequency
foreach path m4 m5 m6 md po mim
  let admittance = i(vs_{$path}) / v(xdut.x)
  let capacitance = imag(admittance) / w
  let conductance = real(admittance)
  meas ac c_low find capacitance at=1k
  meas ac c_high find capacitance at=20meg
  meas ac g_low find conductance at=1k
  let negative = c_high - c_low
  echo "c_1k_$path = $&c_low"
  echo "c_20meg_$path = $&c_high"
  echo "nc_$path = $&negative"
  echo "g_1k_$path = $&g_low"
end
let admittance = 1 / v(xdut.x)
let capacitance = imag(admittance) / w
let conductance = real(admittance)
meas ac c_eff find capacitance at=1k
meas ac c_x find capacitance at=20meg
meas ac c_x_300meg find capacitance at=300meg
meas ac g_x find conductance at=1k
let ratio_20meg = c_eff / c_x
let ratio_300meg = c_eff / c_x_300meg
echo "c_eff_ratio_20meg = $&ratio_20meg"
echo "c_eff_ratio_300meg = $&ratio_300meg"
alter iprobe_x ac = 0

* own capacitance and conductance of the nodes behind x, read at 200 MHz
* where the loops no longer act, and the pole that they make
foreach node s d5 d5_low p3 p3_low
  alter iprobe_{$node} ac = 1
  ac lin 1 200meg 200meg
  let admittance = 1 / v(xdut.{$node})
  let node_c = imag(admittance) / (2 * pi * 200e6)
  let node_g = real(admittance)
  let node_pole = node_g / (2 * pi * node_c)
  echo "c_node_$node = $&node_c"
  echo "g_node_$node = $&node_g"
  echo "pole_node_$node = $&node_pole"
  alter iprobe_{$node} ac = 0
  destroy
end
.endc
.end
