v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
T {vdd} 5 -145 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vss} 5 135 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vctrl dir=in}
L 4 -100 -100 -80 -100 {}
T {vctrl} -75 -107 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ibias dir=in}
L 4 -100 -60 -80 -60 {}
T {ibias} -75 -67 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=band0 dir=in}
L 4 -100 -20 -80 -20 {}
T {band0} -75 -27 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=band1 dir=in}
L 4 -100 20 -80 20 {}
T {band1} -75 13 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=band2 dir=in}
L 4 -100 60 -80 60 {}
T {band2} -75 53 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=band3 dir=in}
L 4 -100 100 -80 100 {}
T {band3} -75 93 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=ip dir=out}
L 4 80 -100 100 -100 {}
T {ip} 75 -107 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=in dir=out}
L 4 80 -60 100 -60 {}
T {in} 75 -67 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=qp dir=out}
L 4 80 -20 100 -20 {}
T {qp} 75 -27 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=qn dir=out}
L 4 80 20 100 20 {}
T {qn} 75 13 0 1 0.2 0.2 {}
T {@symname} -75 -165 0 0 0.3 0.3 {}
T {@name} 85 -165 0 0 0.3 0.3 {}
