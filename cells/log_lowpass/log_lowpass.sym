v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist log_lowpass"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ibias dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
T {@symname} 0 -72 0 0 0.3 0.3 {hcenter=true}
T {@name} 10 -140 0 0 0.2 0.2 {}
T {vdd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 82 0 0 0.2 0.2 {hcenter=true}
T {ibias} -95 -46 0 0 0.2 0.2 {}
T {inp} -95 -6 0 0 0.2 0.2 {}
T {inn} -95 34 0 0 0.2 0.2 {}
T {out} 95 -6 0 1 0.2 0.2 {}
