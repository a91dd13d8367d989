v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 -40 -30 -40 30 {}
L 4 -40 -30 20 0 {}
L 4 -40 30 20 0 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=outp dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=outn dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbp dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=vcn dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=vtn dir=in}
T {@symname} -75 -145 0 0 0.3 0.3 {}
T {@name} 85 -145 0 0 0.3 0.3 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 115 2 1 0.2 0.2 {}
T {inp} -75 -87 0 0 0.2 0.2 {}
T {inn} -75 -47 0 0 0.2 0.2 {}
T {vbp} -75 -7 0 0 0.2 0.2 {}
T {vcn} -75 33 0 0 0.2 0.2 {}
T {vtn} -75 73 0 0 0.2 0.2 {}
T {outp} 75 -87 0 1 0.2 0.2 {}
T {outn} 75 -47 0 1 0.2 0.2 {}
