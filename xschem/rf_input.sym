v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=rf_p dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=rf_n dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=vcm dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=gate_p dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=gate_n dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {rf_p} -55 -45 0 0 0.15 0.15 {}
T {rf_n} -55 -5 0 0 0.15 0.15 {}
T {vcm} -55 35 0 0 0.15 0.15 {}
T {gate_p} 15 -45 0 0 0.15 0.15 {}
T {gate_n} 15 -5 0 0 0.15 0.15 {}
T {vss} -10 45 0 0 0.15 0.15 {}
