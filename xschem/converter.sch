v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair and mirror} -60 -460 0 0 0.4 0.4 {}
T {output stage} 460 -460 0 0 0.4 0.4 {}
T {inverters} 980 -460 0 0 0.4 0.4 {}
N 240 -80 200 -80 {}
N 280 -80 360 -80 {}
N 280 -110 280 -140 {}
N 280 -50 280 -20 {}
N -20 -80 -60 -80 {}
N 20 -80 100 -80 {}
N 20 -110 20 -140 {}
N 20 -50 20 -20 {}
N -20 -300 -60 -300 {}
N 20 -300 100 -300 {}
N 20 -270 20 -240 {}
N 20 -330 20 -360 {}
N 240 -300 200 -300 {}
N 280 -300 360 -300 {}
N 280 -270 280 -240 {}
N 280 -330 280 -360 {}
N 110 100 70 100 {}
N 150 100 230 100 {}
N 150 70 150 40 {}
N 150 130 150 160 {}
N 500 -300 460 -300 {}
N 540 -300 620 -300 {}
N 540 -270 540 -240 {}
N 540 -330 540 -360 {}
N 760 -300 720 -300 {}
N 800 -300 880 -300 {}
N 800 -270 800 -240 {}
N 800 -330 800 -360 {}
N 760 -80 720 -80 {}
N 800 -80 880 -80 {}
N 800 -110 800 -140 {}
N 800 -50 800 -20 {}
N 500 -80 460 -80 {}
N 540 -80 620 -80 {}
N 540 -110 540 -140 {}
N 540 -50 540 -20 {}
N 1020 -300 980 -300 {}
N 1060 -300 1140 -300 {}
N 1060 -270 1060 -240 {}
N 1060 -330 1060 -360 {}
N 1020 -80 980 -80 {}
N 1060 -80 1140 -80 {}
N 1060 -110 1060 -140 {}
N 1060 -50 1060 -20 {}
N 1280 -300 1240 -300 {}
N 1320 -300 1400 -300 {}
N 1320 -270 1320 -240 {}
N 1320 -330 1320 -360 {}
N 1280 -80 1240 -80 {}
N 1320 -80 1400 -80 {}
N 1320 -110 1320 -140 {}
N 1320 -50 1320 -20 {}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -240 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -60 0 1 {name=p5 lab=out}
C {ipin.sym} -300 0 0 0 {name=p6 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -80 0 0 {name=M1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=M4
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 100 0 0 {name=M5
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=M6
l=0.13u
w=1.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -300 0 0 {name=M7
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -80 0 0 {name=M8
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -80 0 0 {name=M9
l=0.13u
w=1.5u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M10
l=0.15u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -80 0 0 {name=M11
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -80 0 0 {name=M13
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 -80 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 360 -80 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -140 3 1 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 -20 1 1 {name=l4 sig_type=std_logic lab=cs}
C {lab_pin.sym} -60 -80 0 0 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 -80 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -140 3 1 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -20 1 1 {name=l8 sig_type=std_logic lab=cs}
C {lab_pin.sym} -60 -300 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 100 -300 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -240 1 1 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -360 3 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -300 0 0 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 360 -300 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -240 1 1 {name=l15 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 -360 3 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 70 100 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 230 100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 40 3 1 {name=l19 sig_type=std_logic lab=cs}
C {lab_pin.sym} 150 160 1 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -300 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -240 1 1 {name=l23 sig_type=std_logic lab=c}
C {lab_pin.sym} 540 -360 3 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -300 0 0 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -240 1 1 {name=l27 sig_type=std_logic lab=d}
C {lab_pin.sym} 800 -360 3 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -80 0 0 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 880 -80 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 -140 3 1 {name=l31 sig_type=std_logic lab=d}
C {lab_pin.sym} 800 -20 1 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -80 0 0 {name=l33 sig_type=std_logic lab=d}
C {lab_pin.sym} 620 -80 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -140 3 1 {name=l35 sig_type=std_logic lab=c}
C {lab_pin.sym} 540 -20 1 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -300 0 0 {name=l37 sig_type=std_logic lab=c}
C {lab_pin.sym} 1140 -300 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -240 1 1 {name=l39 sig_type=std_logic lab=e}
C {lab_pin.sym} 1060 -360 3 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -80 0 0 {name=l41 sig_type=std_logic lab=c}
C {lab_pin.sym} 1140 -80 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -140 3 1 {name=l43 sig_type=std_logic lab=e}
C {lab_pin.sym} 1060 -20 1 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 -300 0 0 {name=l45 sig_type=std_logic lab=e}
C {lab_pin.sym} 1400 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -240 1 1 {name=l47 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 -360 3 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 -80 0 0 {name=l49 sig_type=std_logic lab=e}
C {lab_pin.sym} 1400 -80 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -140 3 1 {name=l51 sig_type=std_logic lab=out}
C {lab_pin.sym} 1320 -20 1 1 {name=l52 sig_type=std_logic lab=vss}
