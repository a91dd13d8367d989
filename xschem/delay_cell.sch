v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {triode loads} 340 -440 0 0 0.4 0.4 {}
T {input pair} 340 -160 0 0 0.4 0.4 {}
T {cascoded tail} 580 40 0 0 0.4 0.4 {}
N 20 -380 220 -380 {}
N 220 -380 620 -380 {}
N 620 -380 620 -330 {}
N 220 -380 220 -330 {}
N 20 -300 180 -300 {}
N 660 -300 820 -300 {}
N 20 -200 100 -200 {}
N 100 -200 220 -200 {}
N 100 -200 100 -200 {}
N 220 -270 220 -200 {}
N 220 -200 220 -130 {}
N 820 -200 740 -200 {}
N 740 -200 620 -200 {}
N 740 -200 740 -200 {}
N 620 -270 620 -200 {}
N 620 -200 620 -130 {}
N 20 -100 180 -100 {}
N 660 -100 820 -100 {}
N 220 -70 220 -40 {}
N 220 -40 420 -40 {}
N 420 -40 620 -40 {}
N 620 -40 620 -70 {}
N 420 -40 420 0 {}
N 20 30 380 30 {}
N 420 60 420 100 {}
N 420 100 420 130 {}
N 20 160 380 160 {}
N 420 190 420 220 {}
N 420 220 20 220 {}
N 220 -300 280 -300 {}
N 620 -300 560 -300 {}
N 220 -100 280 -100 {}
N 620 -100 560 -100 {}
N 420 30 480 30 {}
N 420 160 480 160 {}
C {iopin.sym} 20 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} 20 220 0 1 {name=p2 lab=vss}
C {ipin.sym} 20 -100 0 0 {name=p3 lab=inp}
C {ipin.sym} 820 -100 0 1 {name=p4 lab=inn}
C {opin.sym} 820 -200 0 0 {name=p5 lab=outp}
C {opin.sym} 20 -200 0 1 {name=p6 lab=outn}
C {ipin.sym} 20 -300 0 0 {name=p7 lab=vbp}
C {ipin.sym} 20 30 0 0 {name=p8 lab=vcn}
C {ipin.sym} 20 160 0 0 {name=p9 lab=vtn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M4
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 1 {name=M3
l=0.13u
w=3.5u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1
l=0.13u
w=30u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 1 {name=M2
l=0.13u
w=30u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 30 0 0 {name=M5
l=0.2u
w=43.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M6
l=0.3u
w=50.8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 100 -170 0 0 {name=C2
model=cap_cmim
w=6.2u
l=6.2u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 740 -170 0 0 {name=C1
model=cap_cmim
w=6.2u
l=6.2u
m=1
spiceprefix=X
}
C {lab_pin.sym} 820 -300 0 1 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 -140 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -140 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -40 0 1 {name=l4 sig_type=std_logic lab=cs}
C {lab_pin.sym} 420 100 0 1 {name=l5 sig_type=std_logic lab=tn}
C {lab_pin.sym} 280 -300 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -300 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 160 0 1 {name=l11 sig_type=std_logic lab=vss}
