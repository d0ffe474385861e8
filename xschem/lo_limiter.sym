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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=pd dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in_p dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=in_n dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out_p dir=out}
B 5 77.5 17.5 82.5 22.5 {name=out_n dir=out}
T {@symname} -40 -5 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 40 0 0 0.15 0.15 {}
T {pd} -55 -45 0 0 0.15 0.15 {}
T {in_p} -55 -25 0 0 0.15 0.15 {}
T {in_n} -55 15 0 0 0.15 0.15 {}
T {out_p} 20 -25 0 0 0.15 0.15 {}
T {out_n} 20 15 0 0 0.15 0.15 {}
