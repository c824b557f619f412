v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {log_lowpass ac response at I0 = 5 uA} 80 -680 0 0 0.5 0.5 {}
T {supplies} 80 -600 0 0 0.4 0.4 {}
T {bias and input currents} 360 -600 0 0 0.4 0.4 {}
T {device under test and output} 900 -600 0 0 0.4 0.4 {}
N 120 -430 120 -470 {}
N 120 -370 120 -330 {}
N 240 -430 240 -470 {}
N 240 -370 240 -330 {}
N 400 -430 400 -470 {}
N 400 -370 400 -330 {}
N 520 -430 520 -470 {}
N 520 -370 520 -330 {}
N 640 -430 640 -470 {}
N 640 -370 640 -330 {}
N 1000 -520 1000 -550 {}
N 1000 -280 1000 -250 {}
N 880 -440 840 -440 {}
N 880 -400 840 -400 {}
N 880 -360 840 -360 {}
N 1120 -400 1180 -400 {}
N 1180 -400 1240 -400 {}
N 1240 -340 1240 -310 {}
C {vsource.sym} 120 -400 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 120 -470 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} 120 -330 0 0 {name=l1 lab=0}
C {vsource.sym} 240 -400 0 0 {name=vdrive value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 240 -470 0 0 {name=p2 sig_type=std_logic lab=vdrive}
C {gnd.sym} 240 -330 0 0 {name=l2 lab=0}
C {isource.sym} 400 -400 0 0 {name=iref value=\{i0\}}
C {lab_pin.sym} 400 -470 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {gnd.sym} 400 -330 0 0 {name=l3 lab=0}
C {isource.sym} 520 -400 0 0 {name=iinp value="dc \{icm\} ac 0.5"}
C {lab_pin.sym} 520 -470 0 0 {name=p4 sig_type=std_logic lab=vdrive}
C {lab_pin.sym} 520 -330 0 0 {name=p5 sig_type=std_logic lab=inp}
C {isource.sym} 640 -400 0 0 {name=iinn value="dc \{icm\} ac 0.5 180"}
C {lab_pin.sym} 640 -470 0 0 {name=p6 sig_type=std_logic lab=vdrive}
C {lab_pin.sym} 640 -330 0 0 {name=p7 sig_type=std_logic lab=inn}
C {log_lowpass/log_lowpass.sym} 1000 -400 0 0 {name=xdut}
C {lab_pin.sym} 1000 -550 0 0 {name=p8 sig_type=std_logic lab=vdd}
C {gnd.sym} 1000 -250 0 0 {name=l4 lab=0}
C {lab_pin.sym} 840 -440 0 0 {name=p9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 840 -400 0 0 {name=p10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 840 -360 0 0 {name=p11 sig_type=std_logic lab=inn}
C {lab_wire.sym} 1180 -400 0 0 {name=p12 sig_type=std_logic lab=out}
C {vsource.sym} 1240 -370 0 0 {name=vout value=\{vdd/2\} savecurrent=false}
C {gnd.sym} 1240 -310 0 0 {name=l5 lab=0}
C {code_shown.sym} 80 -200 0 0 {name=parameters only_toplevel=false value="* KLU solves the extracted netlist several times faster than the default solver
.options klu
.param i0 = 5u
.param icm = \{0.5*i0\}"}
C {code_shown.sym} 900 -200 0 0 {name=control only_toplevel=false value=".control
ac dec 50 1k 10meg
let gain = -i(vout)
meas ac gain_db find vdb(gain) at=1k
let drop = vdb(gain) - gain_db + 3
meas ac fc_hz when drop=0 fall=1
.endc"}
