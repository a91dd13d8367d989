v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -85 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 5 75 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vctrl dir=in}
L 4 -100 -40 -80 -40 {}
T {vctrl} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vnb dir=in}
L 4 -100 0 -80 0 {}
T {vnb} -75 -7 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcb dir=in}
L 4 -100 40 -80 40 {}
T {vcb} -75 33 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vrp dir=out}
L 4 80 -40 100 -40 {}
T {vrp} 75 -47 0 1 0.2 0.2 {}
T {@symname} -75 -105 0 0 0.3 0.3 {}
T {@name} 85 -105 0 0 0.3 0.3 {}
