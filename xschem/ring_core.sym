v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 -120 100 -100 100 {}
L 4 -120 140 -100 140 {}
L 4 100 -140 120 -140 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
L 4 100 140 120 140 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=vdd dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=ibias dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=itail dir=in}
B 5 117.5 -142.5 122.5 -137.5 {name=o1p dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=o1n dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=o2p dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=o2n dir=out}
B 5 117.5 17.5 122.5 22.5 {name=o3p dir=out}
B 5 117.5 57.5 122.5 62.5 {name=o3n dir=out}
B 5 117.5 97.5 122.5 102.5 {name=o4p dir=out}
B 5 117.5 137.5 122.5 142.5 {name=o4n dir=out}
B 5 -122.5 97.5 -117.5 102.5 {name=vnb dir=out}
B 5 -122.5 137.5 -117.5 142.5 {name=vcb dir=out}
T {@symname} -95 -225 0 0 0.3 0.3 {}
T {@name} 105 -225 0 0 0.3 0.3 {}
T {vdd} 5 -195 0 0 0.2 0.2 {}
T {vss} 5 195 2 1 0.2 0.2 {}
T {ibias} -95 -47 0 0 0.2 0.2 {}
T {itail} -95 33 0 0 0.2 0.2 {}
T {vnb} -95 93 0 0 0.2 0.2 {}
T {vcb} -95 133 0 0 0.2 0.2 {}
T {o1p} 95 -147 0 1 0.2 0.2 {}
T {o1n} 95 -107 0 1 0.2 0.2 {}
T {o2p} 95 -67 0 1 0.2 0.2 {}
T {o2n} 95 -27 0 1 0.2 0.2 {}
T {o3p} 95 13 0 1 0.2 0.2 {}
T {o3n} 95 53 0 1 0.2 0.2 {}
T {o4p} 95 93 0 1 0.2 0.2 {}
T {o4n} 95 133 0 1 0.2 0.2 {}
