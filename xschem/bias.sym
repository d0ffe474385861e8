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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 -30 80 -30 {}
L 4 60 -15 80 -15 {}
L 4 60 0 80 0 {}
L 4 60 30 80 30 {}
L 4 -80 0 -60 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=vbn dir=out}
B 5 77.5 -17.5 82.5 -12.5 {name=vbp dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=vcm dir=out}
B 5 77.5 27.5 82.5 32.5 {name=vbuf dir=out}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 40 0 0 0.15 0.15 {}
T {pd} -55 -5 0 0 0.15 0.15 {}
T {vbn} 30 -35 0 0 0.15 0.15 {}
T {vbp} 30 -20 0 0 0.15 0.15 {}
T {vcm} 30 -5 0 0 0.15 0.15 {}
T {vbuf} 25 25 0 0 0.15 0.15 {}
