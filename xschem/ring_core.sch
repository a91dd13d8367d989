v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring, cell 1 input crossed} -100 -1100 0 0 0.4 0.4 {}
T {bias from ibias} -840 -580 0 0 0.4 0.4 {}
T {tail mirror input} 120 -580 0 0 0.4 0.4 {}
T {swing reference} 420 -580 0 0 0.4 0.4 {}
T {folded-cascode ota} 700 -580 0 0 0.4 0.4 {}
T {replica} 1860 -580 0 0 0.4 0.4 {}
N 0 -1000 0 -1020 {}
N 0 -720 0 -700 {}
N -100 -860 -140 -860 {}
N -100 -820 -140 -820 {}
N -100 -780 -140 -780 {}
N 360 -1000 360 -1020 {}
N 360 -720 360 -700 {}
N 260 -860 220 -860 {}
N 260 -820 220 -820 {}
N 260 -780 220 -780 {}
N 720 -1000 720 -1020 {}
N 720 -720 720 -700 {}
N 620 -860 580 -860 {}
N 620 -820 580 -820 {}
N 620 -780 580 -780 {}
N 1080 -1000 1080 -1020 {}
N 1080 -720 1080 -700 {}
N 980 -860 940 -860 {}
N 980 -820 940 -820 {}
N 980 -780 940 -780 {}
N 100 -940 180 -940 {}
N 180 -940 260 -940 {}
N 180 -940 180 -1020 {}
N 100 -900 140 -900 {}
N 140 -900 260 -900 {}
N 140 -900 140 -720 {}
N 460 -940 540 -940 {}
N 540 -940 620 -940 {}
N 540 -940 540 -1020 {}
N 460 -900 500 -900 {}
N 500 -900 620 -900 {}
N 500 -900 500 -720 {}
N 820 -940 900 -940 {}
N 900 -940 980 -940 {}
N 900 -940 900 -1020 {}
N 820 -900 860 -900 {}
N 860 -900 980 -900 {}
N 860 -900 860 -720 {}
N 1180 -940 1260 -940 {}
N 1180 -900 1260 -900 {}
N -100 -940 -140 -940 {}
N -100 -900 -140 -900 {}
N -740 -430 -740 -460 {}
N -740 -460 -840 -460 {}
N -740 -370 -740 -350 {}
N -740 -350 -740 -330 {}
N -740 -270 -740 -220 {}
N -740 -220 -840 -220 {}
N -500 -430 -500 -450 {}
N -500 -370 -500 -350 {}
N -500 -350 -500 -330 {}
N -500 -270 -500 -230 {}
N -500 -230 -500 -190 {}
N -500 -130 -500 -110 {}
N -500 -110 -500 -90 {}
N -500 -30 -500 0 {}
N -500 0 -840 0 {}
N -260 -430 -260 -450 {}
N -260 -370 -260 -350 {}
N -260 -350 -260 -330 {}
N -260 -270 -260 -200 {}
N -260 -200 -260 -120 {}
N -260 -120 -260 -90 {}
N -300 -60 -300 -120 {}
N -300 -120 -260 -120 {}
N -260 -30 -260 0 {}
N -20 -430 -20 -450 {}
N -20 -370 -20 -340 {}
N -20 -340 -20 -200 {}
N -20 -200 -20 -90 {}
N -60 -400 -60 -340 {}
N -60 -340 -20 -340 {}
N -20 -30 -20 0 {}
N -740 -400 -680 -400 {}
N -740 -300 -680 -300 {}
N -500 -400 -440 -400 {}
N -500 -300 -440 -300 {}
N -260 -400 -200 -400 {}
N -260 -300 -200 -300 {}
N -20 -400 40 -400 {}
N -500 -160 -440 -160 {}
N -500 -60 -440 -60 {}
N -260 -60 -200 -60 {}
N -20 -60 40 -60 {}
N 220 -290 220 -330 {}
N 220 -330 180 -330 {}
N 180 -330 140 -330 {}
N 180 -330 180 -160 {}
N 220 -230 220 -210 {}
N 220 -210 220 -190 {}
N 220 -130 220 -110 {}
N 220 -110 220 -90 {}
N 220 -30 220 0 {}
N 220 -160 280 -160 {}
N 220 -60 280 -60 {}
N 500 -430 500 -450 {}
N 500 -370 500 -360 {}
N 500 -360 500 -350 {}
N 500 -290 500 -280 {}
N 500 -280 500 -270 {}
N 500 -210 500 -200 {}
N 500 -200 500 -190 {}
N 500 -130 500 -100 {}
N 500 -100 500 -70 {}
N 500 -10 500 10 {}
N 500 10 500 30 {}
N 500 90 500 110 {}
N 500 -40 560 -40 {}
N 500 60 560 60 {}
N 760 -130 760 -110 {}
N 760 -110 890 -110 {}
N 890 -110 1020 -110 {}
N 1020 -110 1020 -130 {}
N 890 -110 890 -70 {}
N 760 -190 760 -230 {}
N 1020 -190 1020 -230 {}
N 890 -10 890 20 {}
N 760 -160 820 -160 {}
N 1020 -160 960 -160 {}
N 890 -40 950 -40 {}
N 1260 -430 1260 -450 {}
N 1260 -370 1260 -350 {}
N 1260 -350 1260 -330 {}
N 1260 -270 1260 -230 {}
N 1260 -230 1260 -190 {}
N 1260 -130 1260 -110 {}
N 1260 -110 1260 -90 {}
N 1260 -30 1260 0 {}
N 1260 -400 1200 -400 {}
N 1260 -300 1200 -300 {}
N 1260 -160 1200 -160 {}
N 1260 -60 1200 -60 {}
N 1500 -430 1500 -450 {}
N 1500 -370 1500 -350 {}
N 1500 -350 1500 -330 {}
N 1500 -270 1500 -230 {}
N 1500 -230 1500 -190 {}
N 1500 -130 1500 -110 {}
N 1500 -110 1500 -90 {}
N 1500 -30 1500 0 {}
N 1500 -400 1560 -400 {}
N 1500 -300 1560 -300 {}
N 1500 -160 1560 -160 {}
N 1500 -60 1560 -60 {}
N 1300 -400 1380 -400 {}
N 1380 -400 1460 -400 {}
N 1300 -300 1380 -300 {}
N 1380 -300 1460 -300 {}
N 1300 -160 1380 -160 {}
N 1380 -160 1460 -160 {}
N 1300 -60 1380 -60 {}
N 1380 -60 1460 -60 {}
N 1680 -330 1680 -350 {}
N 1680 -270 1680 -230 {}
N 1680 -230 1500 -230 {}
N 1940 -430 1940 -450 {}
N 1940 -370 1940 -330 {}
N 1940 -330 1940 -290 {}
N 1940 -230 1940 -210 {}
N 1940 -210 1940 -190 {}
N 1940 -130 1940 -110 {}
N 1940 -110 1940 -90 {}
N 1940 -30 1940 0 {}
N 1940 -400 2000 -400 {}
N 1940 -260 2000 -260 {}
N 1940 -160 2000 -160 {}
N 1940 -60 2000 -60 {}
C {iopin.sym} -840 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -840 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -840 -220 0 0 {name=p3 lab=ibias}
C {ipin.sym} 140 -330 0 0 {name=p4 lab=itail}
C {delay_cell.sym} 0 -860 0 0 {name=X1}
C {lab_pin.sym} 0 -1020 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -700 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -860 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -140 -820 0 0 {name=l4 sig_type=std_logic lab=itail}
C {lab_pin.sym} -140 -780 0 0 {name=l5 sig_type=std_logic lab=vtn}
C {delay_cell.sym} 360 -860 0 0 {name=X2}
C {lab_pin.sym} 360 -1020 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -700 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -860 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -820 0 0 {name=l9 sig_type=std_logic lab=itail}
C {lab_pin.sym} 220 -780 0 0 {name=l10 sig_type=std_logic lab=vtn}
C {delay_cell.sym} 720 -860 0 0 {name=X3}
C {lab_pin.sym} 720 -1020 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -700 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -860 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -820 0 0 {name=l14 sig_type=std_logic lab=itail}
C {lab_pin.sym} 580 -780 0 0 {name=l15 sig_type=std_logic lab=vtn}
C {delay_cell.sym} 1080 -860 0 0 {name=X4}
C {lab_pin.sym} 1080 -1020 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -700 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -860 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -820 0 0 {name=l19 sig_type=std_logic lab=itail}
C {lab_pin.sym} 940 -780 0 0 {name=l20 sig_type=std_logic lab=vtn}
C {opin.sym} 180 -1020 0 0 {name=p5 lab=o1p}
C {opin.sym} 140 -720 0 0 {name=p6 lab=o1n}
C {opin.sym} 540 -1020 0 0 {name=p7 lab=o2p}
C {opin.sym} 500 -720 0 0 {name=p8 lab=o2n}
C {opin.sym} 900 -1020 0 0 {name=p9 lab=o3p}
C {opin.sym} 860 -720 0 0 {name=p10 lab=o3n}
C {opin.sym} 1260 -940 0 0 {name=p11 lab=o4p}
C {opin.sym} 1260 -900 0 0 {name=p12 lab=o4n}
C {lab_pin.sym} -140 -940 0 0 {name=l21 sig_type=std_logic lab=o4n}
C {lab_pin.sym} -140 -900 0 0 {name=l22 sig_type=std_logic lab=o4p}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -400 0 0 {name=MPB1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -300 0 0 {name=MPB2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -740 -350 0 0 {name=l23 sig_type=std_logic lab=pb1}
C {lab_pin.sym} -780 -400 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -780 -300 0 0 {name=l25 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -400 0 0 {name=MPN1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -300 0 0 {name=MPN2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -160 0 0 {name=MNBC
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -60 0 0 {name=MNB
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -500 -450 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -350 0 0 {name=l27 sig_type=std_logic lab=pn1}
C {lab_pin.sym} -500 -230 0 0 {name=l28 sig_type=std_logic lab=vnb}
C {lab_pin.sym} -500 -110 0 0 {name=l29 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -540 -400 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -540 -300 0 0 {name=l31 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -540 -160 0 0 {name=l32 sig_type=std_logic lab=vcb}
C {lab_pin.sym} -540 -60 0 0 {name=l33 sig_type=std_logic lab=vnb}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -400 0 0 {name=MPC1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -300 0 0 {name=MPC2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -60 0 0 {name=MNCB
l=5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -260 -450 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 -350 0 0 {name=l35 sig_type=std_logic lab=pc1}
C {lab_pin.sym} -260 -200 0 0 {name=l36 sig_type=std_logic lab=vcb}
C {lab_pin.sym} -260 0 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 -400 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -300 -300 0 0 {name=l39 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -400 0 0 {name=MPV
l=1.5u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -60 0 0 {name=MNV
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -450 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l41 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -60 0 0 {name=l43 sig_type=std_logic lab=vnb}
C {lab_pin.sym} -680 -400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -680 -300 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -400 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -300 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -400 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 -400 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 -160 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 -60 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -60 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -60 0 1 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 220 -260 0 0 {name=RB
w=0.5u
l=13.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -160 0 0 {name=MTC
l=0.2u
w=10.9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -60 0 0 {name=MTI
l=0.3u
w=12.7u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -210 0 0 {name=l55 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 220 -110 0 0 {name=l56 sig_type=std_logic lab=tx}
C {lab_pin.sym} 220 0 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -60 0 0 {name=l58 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 280 -160 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -60 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 500 -400 0 0 {name=RS1
w=0.5u
l=9.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 500 -320 0 0 {name=RS2
w=0.5u
l=9.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 500 -240 0 0 {name=RS3
w=0.5u
l=9.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 500 -160 0 0 {name=RS4
w=0.5u
l=9.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -450 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -360 0 0 {name=l62 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 500 -280 0 0 {name=l63 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 500 -200 0 0 {name=l64 sig_type=std_logic lab=rs3}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -40 0 0 {name=MNSC
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MNS
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -100 0 0 {name=l65 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 500 10 0 0 {name=l66 sig_type=std_logic lab=sx}
C {lab_pin.sym} 500 110 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -40 0 0 {name=l68 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 460 60 0 0 {name=l69 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 560 -40 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 60 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -160 0 0 {name=MNOA
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -160 0 1 {name=MNOB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 870 -40 0 0 {name=MNOT
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 890 -110 0 0 {name=l72 sig_type=std_logic lab=ocs}
C {lab_pin.sym} 760 -230 0 0 {name=l73 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1020 -230 0 1 {name=l74 sig_type=std_logic lab=fb}
C {lab_pin.sym} 890 20 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -160 0 0 {name=l76 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1060 -160 0 1 {name=l77 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 850 -40 0 0 {name=l78 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 820 -160 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -160 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 -40 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 1 {name=MPFA
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 1 {name=MPCA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -160 0 1 {name=MNKA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -60 0 1 {name=MNMA
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -450 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -350 0 0 {name=l83 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1260 -230 0 0 {name=l84 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1260 -110 0 0 {name=l85 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1260 0 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -400 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -300 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -160 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 -60 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -400 0 0 {name=MPFB
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -300 0 0 {name=MPCB
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -160 0 0 {name=MNKB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -60 0 0 {name=MNMB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -450 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -350 0 1 {name=l92 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1500 -230 0 1 {name=l93 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1500 -110 0 1 {name=l94 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1500 0 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -400 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -300 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1560 -160 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 -60 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -400 0 1 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1380 -300 0 1 {name=l101 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1380 -160 0 1 {name=l102 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1380 -60 0 1 {name=l103 sig_type=std_logic lab=ma}
C {sg13g2_pr/cap_cmim.sym} 1680 -300 2 0 {name=CC
model=cap_cmim
w=20.5u
l=20.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1680 -350 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -400 0 0 {name=MR3
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -260 0 0 {name=MR1
l=0.13u
w=15u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -160 0 0 {name=MR5
l=0.2u
w=21.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -60 0 0 {name=MR6
l=0.3u
w=25.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 -450 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 -330 0 0 {name=l106 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1940 -210 0 0 {name=l107 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 1940 -110 0 0 {name=l108 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 1940 0 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -400 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1900 -260 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -160 0 0 {name=l112 sig_type=std_logic lab=itail}
C {lab_pin.sym} 1900 -60 0 0 {name=l113 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2000 -400 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 -260 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -160 0 1 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -60 0 1 {name=l117 sig_type=std_logic lab=vss}
