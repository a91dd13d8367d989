v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring, cell 1 input crossed} -100 -1100 0 0 0.4 0.4 {}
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
C {delay_cell.sym} 0 -860 0 0 {name=X1}
C {lab_pin.sym} 0 -1020 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -700 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 -860 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -140 -820 0 0 {name=l4 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -140 -780 0 0 {name=l5 sig_type=std_logic lab=vtn}
C {delay_cell.sym} 360 -860 0 0 {name=X2}
C {lab_pin.sym} 360 -1020 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -700 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -860 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -820 0 0 {name=l9 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 220 -780 0 0 {name=l10 sig_type=std_logic lab=vtn}
C {delay_cell.sym} 720 -860 0 0 {name=X3}
C {lab_pin.sym} 720 -1020 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -700 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -860 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 580 -820 0 0 {name=l14 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 580 -780 0 0 {name=l15 sig_type=std_logic lab=vtn}
C {delay_cell.sym} 1080 -860 0 0 {name=X4}
C {lab_pin.sym} 1080 -1020 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -700 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -860 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 940 -820 0 0 {name=l19 sig_type=std_logic lab=vcn}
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
C {iopin.sym} -1040 -1160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1040 -1130 0 1 {name=p2 lab=vss}
C {ipin.sym} -1040 -1100 0 0 {name=p3 lab=ibias}
C {ipin.sym} -1040 -1070 0 0 {name=p4 lab=itail}
C {opin.sym} -1000 -1040 0 1 {name=p13 lab=vnb}
C {opin.sym} -1000 -1010 0 1 {name=p14 lab=vcb}
T {ibias diode and its copies} -900 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -460 0 0 {name=MPB1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -860 -460 0 0 {name=lb1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -820 -430 0 1 {name=lb2 sig_type=std_logic lab=pb1}
C {lab_pin.sym} -820 -490 0 1 {name=lb3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -460 0 1 {name=lb4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -330 0 0 {name=MPB2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -860 -330 0 0 {name=lb5 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -820 -300 0 1 {name=lb6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -820 -360 0 1 {name=lb7 sig_type=std_logic lab=pb1}
C {lab_pin.sym} -820 -330 0 1 {name=lb8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -200 0 0 {name=MPN1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -860 -200 0 0 {name=lb9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -820 -170 0 1 {name=lb10 sig_type=std_logic lab=pn1}
C {lab_pin.sym} -820 -230 0 1 {name=lb11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 -200 0 1 {name=lb12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -70 0 0 {name=MPN2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -860 -70 0 0 {name=lb13 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -820 -40 0 1 {name=lb14 sig_type=std_logic lab=vnb}
C {lab_pin.sym} -820 -100 0 1 {name=lb15 sig_type=std_logic lab=pn1}
C {lab_pin.sym} -820 -70 0 1 {name=lb16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 60 0 0 {name=MPC1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -860 60 0 0 {name=lb17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -820 90 0 1 {name=lb18 sig_type=std_logic lab=pc1}
C {lab_pin.sym} -820 30 0 1 {name=lb19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 60 0 1 {name=lb20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 190 0 0 {name=MPC2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -860 190 0 0 {name=lb21 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -820 220 0 1 {name=lb22 sig_type=std_logic lab=vcb}
C {lab_pin.sym} -820 160 0 1 {name=lb23 sig_type=std_logic lab=pc1}
C {lab_pin.sym} -820 190 0 1 {name=lb24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 320 0 0 {name=MNCB
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -860 320 0 0 {name=lb25 sig_type=std_logic lab=vcb}
C {lab_pin.sym} -820 290 0 1 {name=lb26 sig_type=std_logic lab=vcb}
C {lab_pin.sym} -820 350 0 1 {name=lb27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 320 0 1 {name=lb28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 450 0 0 {name=MPV
l=1.5u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -860 450 0 0 {name=lb29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -820 480 0 1 {name=lb30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -820 420 0 1 {name=lb31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 450 0 1 {name=lb32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 580 0 0 {name=MNV
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -860 580 0 0 {name=lb33 sig_type=std_logic lab=vnb}
C {lab_pin.sym} -820 550 0 1 {name=lb34 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -820 610 0 1 {name=lb35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -820 580 0 1 {name=lb36 sig_type=std_logic lab=vss}
T {start-up of the ibias chain} -600 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 -460 0 0 {name=MSU3
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -560 -460 0 0 {name=lb37 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -430 0 1 {name=lb38 sig_type=std_logic lab=su}
C {lab_pin.sym} -520 -490 0 1 {name=lb39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -460 0 1 {name=lb40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -330 0 0 {name=MSU2
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -560 -330 0 0 {name=lb41 sig_type=std_logic lab=vnb}
C {lab_pin.sym} -520 -360 0 1 {name=lb42 sig_type=std_logic lab=su}
C {lab_pin.sym} -520 -300 0 1 {name=lb43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -330 0 1 {name=lb44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -200 0 0 {name=MSU1
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -560 -200 0 0 {name=lb45 sig_type=std_logic lab=su}
C {lab_pin.sym} -520 -230 0 1 {name=lb46 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -520 -170 0 1 {name=lb47 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -200 0 1 {name=lb48 sig_type=std_logic lab=vss}
T {vnb diode, regulated cascode} -300 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -460 0 0 {name=MPBN
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -260 -460 0 0 {name=lb49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -220 -430 0 1 {name=lb50 sig_type=std_logic lab=gnb}
C {lab_pin.sym} -220 -490 0 1 {name=lb51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -460 0 1 {name=lb52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -330 0 0 {name=MBN
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -260 -330 0 0 {name=lb53 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -220 -360 0 1 {name=lb54 sig_type=std_logic lab=gnb}
C {lab_pin.sym} -220 -300 0 1 {name=lb55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -330 0 1 {name=lb56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -200 0 0 {name=MNBC
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -260 -200 0 0 {name=lb57 sig_type=std_logic lab=gnb}
C {lab_pin.sym} -220 -230 0 1 {name=lb58 sig_type=std_logic lab=vnb}
C {lab_pin.sym} -220 -170 0 1 {name=lb59 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -220 -200 0 1 {name=lb60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -70 0 0 {name=MNB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -260 -70 0 0 {name=lb61 sig_type=std_logic lab=vnb}
C {lab_pin.sym} -220 -100 0 1 {name=lb62 sig_type=std_logic lab=nb1}
C {lab_pin.sym} -220 -40 0 1 {name=lb63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -70 0 1 {name=lb64 sig_type=std_logic lab=vss}
T {swing reference} 0 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 60 -460 0 0 {name=RS1
w=0.5u
l=9.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 -490 0 1 {name=lb65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -430 0 1 {name=lb66 sig_type=std_logic lab=rs1}
C {sg13g2_pr/rppd.sym} 60 -330 0 0 {name=RS2
w=0.5u
l=9.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 -360 0 1 {name=lb67 sig_type=std_logic lab=rs1}
C {lab_pin.sym} 60 -300 0 1 {name=lb68 sig_type=std_logic lab=rs2}
C {sg13g2_pr/rppd.sym} 60 -200 0 0 {name=RS3
w=0.5u
l=9.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 -230 0 1 {name=lb69 sig_type=std_logic lab=rs2}
C {lab_pin.sym} 60 -170 0 1 {name=lb70 sig_type=std_logic lab=rs3}
C {sg13g2_pr/rppd.sym} 60 -70 0 0 {name=RS4
w=0.5u
l=9.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 60 -100 0 1 {name=lb71 sig_type=std_logic lab=rs3}
C {lab_pin.sym} 60 -40 0 1 {name=lb72 sig_type=std_logic lab=vsref}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 60 0 0 {name=MPBW
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 40 60 0 0 {name=lb73 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 90 0 1 {name=lb74 sig_type=std_logic lab=gsw}
C {lab_pin.sym} 80 30 0 1 {name=lb75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 60 0 1 {name=lb76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 190 0 0 {name=MBW
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 190 0 0 {name=lb77 sig_type=std_logic lab=sx}
C {lab_pin.sym} 80 160 0 1 {name=lb78 sig_type=std_logic lab=gsw}
C {lab_pin.sym} 80 220 0 1 {name=lb79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 190 0 1 {name=lb80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 320 0 0 {name=MNSC
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 320 0 0 {name=lb81 sig_type=std_logic lab=gsw}
C {lab_pin.sym} 80 290 0 1 {name=lb82 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 80 350 0 1 {name=lb83 sig_type=std_logic lab=sx}
C {lab_pin.sym} 80 320 0 1 {name=lb84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 450 0 0 {name=MNS
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 40 450 0 0 {name=lb85 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 80 420 0 1 {name=lb86 sig_type=std_logic lab=sx}
C {lab_pin.sym} 80 480 0 1 {name=lb87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 450 0 1 {name=lb88 sig_type=std_logic lab=vss}
T {itail input, regulated cascode} 300 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -460 0 0 {name=MPBL
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -460 0 0 {name=lb89 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 -430 0 1 {name=lb90 sig_type=std_logic lab=gbl}
C {lab_pin.sym} 380 -490 0 1 {name=lb91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -460 0 1 {name=lb92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -330 0 0 {name=MBL
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -330 0 0 {name=lb93 sig_type=std_logic lab=li1}
C {lab_pin.sym} 380 -360 0 1 {name=lb94 sig_type=std_logic lab=gbl}
C {lab_pin.sym} 380 -300 0 1 {name=lb95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -330 0 1 {name=lb96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=MLC
l=0.3u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -200 0 0 {name=lb97 sig_type=std_logic lab=gbl}
C {lab_pin.sym} 380 -230 0 1 {name=lb98 sig_type=std_logic lab=itail}
C {lab_pin.sym} 380 -170 0 1 {name=lb99 sig_type=std_logic lab=li1}
C {lab_pin.sym} 380 -200 0 1 {name=lb100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -70 0 0 {name=MLI
l=2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -70 0 0 {name=lb101 sig_type=std_logic lab=itail}
C {lab_pin.sym} 380 -100 0 1 {name=lb102 sig_type=std_logic lab=li1}
C {lab_pin.sym} 380 -40 0 1 {name=lb103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -70 0 1 {name=lb104 sig_type=std_logic lab=vss}
T {load replica and its sink} 600 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -460 0 0 {name=MLR
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -460 0 0 {name=lb105 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -430 0 1 {name=lb106 sig_type=std_logic lab=lrep}
C {lab_pin.sym} 680 -490 0 1 {name=lb107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -460 0 1 {name=lb108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -330 0 0 {name=MPBS
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 -330 0 0 {name=lb109 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 680 -300 0 1 {name=lb110 sig_type=std_logic lab=gbs}
C {lab_pin.sym} 680 -360 0 1 {name=lb111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -330 0 1 {name=lb112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -200 0 0 {name=MBS
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -200 0 0 {name=lb113 sig_type=std_logic lab=ls1}
C {lab_pin.sym} 680 -230 0 1 {name=lb114 sig_type=std_logic lab=gbs}
C {lab_pin.sym} 680 -170 0 1 {name=lb115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -200 0 1 {name=lb116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -70 0 0 {name=MSC
l=0.3u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 -70 0 0 {name=lb117 sig_type=std_logic lab=gbs}
C {lab_pin.sym} 680 -100 0 1 {name=lb118 sig_type=std_logic lab=lrep}
C {lab_pin.sym} 680 -40 0 1 {name=lb119 sig_type=std_logic lab=ls1}
C {lab_pin.sym} 680 -70 0 1 {name=lb120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 60 0 0 {name=MSI
l=2u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 60 0 0 {name=lb121 sig_type=std_logic lab=itail}
C {lab_pin.sym} 680 30 0 1 {name=lb122 sig_type=std_logic lab=ls1}
C {lab_pin.sym} 680 90 0 1 {name=lb123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 60 0 1 {name=lb124 sig_type=std_logic lab=vss}
T {cascode bias vcn} 900 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -460 0 0 {name=MPX1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -460 0 0 {name=lb125 sig_type=std_logic lab=px}
C {lab_pin.sym} 980 -430 0 1 {name=lb126 sig_type=std_logic lab=px1}
C {lab_pin.sym} 980 -490 0 1 {name=lb127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -460 0 1 {name=lb128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -330 0 0 {name=MPX2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -330 0 0 {name=lb129 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 980 -300 0 1 {name=lb130 sig_type=std_logic lab=px}
C {lab_pin.sym} 980 -360 0 1 {name=lb131 sig_type=std_logic lab=px1}
C {lab_pin.sym} 980 -330 0 1 {name=lb132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -200 0 0 {name=MPY1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -200 0 0 {name=lb133 sig_type=std_logic lab=px}
C {lab_pin.sym} 980 -170 0 1 {name=lb134 sig_type=std_logic lab=py1}
C {lab_pin.sym} 980 -230 0 1 {name=lb135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -200 0 1 {name=lb136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -70 0 0 {name=MPY2
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 -70 0 0 {name=lb137 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 980 -40 0 1 {name=lb138 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 -100 0 1 {name=lb139 sig_type=std_logic lab=py1}
C {lab_pin.sym} 980 -70 0 1 {name=lb140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=MXC
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 60 0 0 {name=lb141 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 980 30 0 1 {name=lb142 sig_type=std_logic lab=px}
C {lab_pin.sym} 980 90 0 1 {name=lb143 sig_type=std_logic lab=lx1}
C {lab_pin.sym} 980 60 0 1 {name=lb144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 190 0 0 {name=MXI
l=2u
w=6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 190 0 0 {name=lb145 sig_type=std_logic lab=itail}
C {lab_pin.sym} 980 160 0 1 {name=lb146 sig_type=std_logic lab=lx1}
C {lab_pin.sym} 980 220 0 1 {name=lb147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 190 0 1 {name=lb148 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 320 0 0 {name=RB1
w=0.5u
l=6.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 290 0 1 {name=lb149 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 960 350 0 1 {name=lb150 sig_type=std_logic lab=rb1}
C {sg13g2_pr/rppd.sym} 960 450 0 0 {name=RB2
w=0.5u
l=6.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 420 0 1 {name=lb151 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 960 480 0 1 {name=lb152 sig_type=std_logic lab=vtr}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 580 0 0 {name=MTC
l=0.2u
w=10.9u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 580 0 0 {name=lb153 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 550 0 1 {name=lb154 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 980 610 0 1 {name=lb155 sig_type=std_logic lab=tx}
C {lab_pin.sym} 980 580 0 1 {name=lb156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 710 0 0 {name=MTI
l=0.3u
w=12.7u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 710 0 0 {name=lb157 sig_type=std_logic lab=vtr}
C {lab_pin.sym} 980 680 0 1 {name=lb158 sig_type=std_logic lab=tx}
C {lab_pin.sym} 980 740 0 1 {name=lb159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 710 0 1 {name=lb160 sig_type=std_logic lab=vss}
T {ota a and output stage} 1200 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -460 0 0 {name=MPFA
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -460 0 0 {name=lb161 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 -430 0 1 {name=lb162 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1280 -490 0 1 {name=lb163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -460 0 1 {name=lb164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -330 0 0 {name=MPFB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -330 0 0 {name=lb165 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 -300 0 1 {name=lb166 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1280 -360 0 1 {name=lb167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -330 0 1 {name=lb168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=MPCA
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -200 0 0 {name=lb169 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 -170 0 1 {name=lb170 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1280 -230 0 1 {name=lb171 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1280 -200 0 1 {name=lb172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -70 0 0 {name=MPCB
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 -70 0 0 {name=lb173 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1280 -40 0 1 {name=lb174 sig_type=std_logic lab=va}
C {lab_pin.sym} 1280 -100 0 1 {name=lb175 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1280 -70 0 1 {name=lb176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 60 0 0 {name=MNOA
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 60 0 0 {name=lb177 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 1280 30 0 1 {name=lb178 sig_type=std_logic lab=fa}
C {lab_pin.sym} 1280 90 0 1 {name=lb179 sig_type=std_logic lab=ocs}
C {lab_pin.sym} 1280 60 0 1 {name=lb180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 190 0 0 {name=MNOB
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 190 0 0 {name=lb181 sig_type=std_logic lab=lrep}
C {lab_pin.sym} 1280 160 0 1 {name=lb182 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1280 220 0 1 {name=lb183 sig_type=std_logic lab=ocs}
C {lab_pin.sym} 1280 190 0 1 {name=lb184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MNOT
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 320 0 0 {name=lb185 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 1280 290 0 1 {name=lb186 sig_type=std_logic lab=ocs}
C {lab_pin.sym} 1280 350 0 1 {name=lb187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 320 0 1 {name=lb188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 450 0 0 {name=MNKA
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 450 0 0 {name=lb189 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1280 420 0 1 {name=lb190 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1280 480 0 1 {name=lb191 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1280 450 0 1 {name=lb192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 580 0 0 {name=MNKB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 580 0 0 {name=lb193 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1280 550 0 1 {name=lb194 sig_type=std_logic lab=va}
C {lab_pin.sym} 1280 610 0 1 {name=lb195 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1280 580 0 1 {name=lb196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 710 0 0 {name=MNMA
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 710 0 0 {name=lb197 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1280 680 0 1 {name=lb198 sig_type=std_logic lab=ka}
C {lab_pin.sym} 1280 740 0 1 {name=lb199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 710 0 1 {name=lb200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 840 0 0 {name=MNMB
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 840 0 0 {name=lb201 sig_type=std_logic lab=ma}
C {lab_pin.sym} 1280 810 0 1 {name=lb202 sig_type=std_logic lab=kb}
C {lab_pin.sym} 1280 870 0 1 {name=lb203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 840 0 1 {name=lb204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 970 0 0 {name=CA
model=cap_cmim
w=34u
l=34u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 940 0 1 {name=lb205 sig_type=std_logic lab=vaz}
C {lab_pin.sym} 1260 1000 0 1 {name=lb206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1100 0 0 {name=MPD
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1240 1100 0 0 {name=lb207 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 1130 0 1 {name=lb208 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 1070 0 1 {name=lb209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1100 0 1 {name=lb210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1230 0 0 {name=MNPD
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1240 1230 0 0 {name=lb211 sig_type=std_logic lab=va}
C {lab_pin.sym} 1280 1200 0 1 {name=lb212 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 1260 0 1 {name=lb213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1230 0 1 {name=lb214 sig_type=std_logic lab=vss}
T {presets at power-up} 1500 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -460 0 0 {name=MUA
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -460 0 0 {name=lb215 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 -430 0 1 {name=lb216 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1580 -490 0 1 {name=lb217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -460 0 1 {name=lb218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -330 0 0 {name=MDA
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -330 0 0 {name=lb219 sig_type=std_logic lab=va}
C {lab_pin.sym} 1580 -360 0 1 {name=lb220 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1580 -300 0 1 {name=lb221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -330 0 1 {name=lb222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -200 0 0 {name=MAA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -200 0 0 {name=lb223 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1580 -230 0 1 {name=lb224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -170 0 1 {name=lb225 sig_type=std_logic lab=va}
C {lab_pin.sym} 1580 -200 0 1 {name=lb226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -70 0 0 {name=MUB
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 -70 0 0 {name=lb227 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 -40 0 1 {name=lb228 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 -100 0 1 {name=lb229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -70 0 1 {name=lb230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 60 0 0 {name=MDB
l=0.3u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 60 0 0 {name=lb231 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1580 30 0 1 {name=lb232 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 90 0 1 {name=lb233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 60 0 1 {name=lb234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 190 0 0 {name=MAB
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 190 0 0 {name=lb235 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 160 0 1 {name=lb236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 220 0 1 {name=lb237 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1580 190 0 1 {name=lb238 sig_type=std_logic lab=vss}
T {half replica} 1800 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -460 0 0 {name=MR3
l=0.13u
w=1.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1840 -460 0 0 {name=lb239 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1880 -430 0 1 {name=lb240 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1880 -490 0 1 {name=lb241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -460 0 1 {name=lb242 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -330 0 0 {name=MR1
l=0.13u
w=15u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 -330 0 0 {name=lb243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -360 0 1 {name=lb244 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1880 -300 0 1 {name=lb245 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 1880 -330 0 1 {name=lb246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -200 0 0 {name=MR5
l=0.2u
w=21.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 -200 0 0 {name=lb247 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1880 -230 0 1 {name=lb248 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 1880 -170 0 1 {name=lb249 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 1880 -200 0 1 {name=lb250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -70 0 0 {name=MR6
l=0.3u
w=25.4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 -70 0 0 {name=lb251 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 1880 -100 0 1 {name=lb252 sig_type=std_logic lab=rtn}
C {lab_pin.sym} 1880 -40 0 1 {name=lb253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -70 0 1 {name=lb254 sig_type=std_logic lab=vss}
T {ota b} 2100 -540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -460 0 0 {name=MPFC
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2140 -460 0 0 {name=lb255 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2180 -430 0 1 {name=lb256 sig_type=std_logic lab=fc}
C {lab_pin.sym} 2180 -490 0 1 {name=lb257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -460 0 1 {name=lb258 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -330 0 0 {name=MPFD
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2140 -330 0 0 {name=lb259 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2180 -300 0 1 {name=lb260 sig_type=std_logic lab=fd}
C {lab_pin.sym} 2180 -360 0 1 {name=lb261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -330 0 1 {name=lb262 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -200 0 0 {name=MPCC
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2140 -200 0 0 {name=lb263 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2180 -170 0 1 {name=lb264 sig_type=std_logic lab=mc}
C {lab_pin.sym} 2180 -230 0 1 {name=lb265 sig_type=std_logic lab=fc}
C {lab_pin.sym} 2180 -200 0 1 {name=lb266 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -70 0 0 {name=MPCD
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2140 -70 0 0 {name=lb267 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2180 -40 0 1 {name=lb268 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2180 -100 0 1 {name=lb269 sig_type=std_logic lab=fd}
C {lab_pin.sym} 2180 -70 0 1 {name=lb270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 60 0 0 {name=MNOC
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 60 0 0 {name=lb271 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2180 30 0 1 {name=lb272 sig_type=std_logic lab=fc}
C {lab_pin.sym} 2180 90 0 1 {name=lb273 sig_type=std_logic lab=ocs2}
C {lab_pin.sym} 2180 60 0 1 {name=lb274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 190 0 0 {name=MNOD
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 190 0 0 {name=lb275 sig_type=std_logic lab=vsref}
C {lab_pin.sym} 2180 160 0 1 {name=lb276 sig_type=std_logic lab=fd}
C {lab_pin.sym} 2180 220 0 1 {name=lb277 sig_type=std_logic lab=ocs2}
C {lab_pin.sym} 2180 190 0 1 {name=lb278 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 320 0 0 {name=MNOU
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 320 0 0 {name=lb279 sig_type=std_logic lab=vnb}
C {lab_pin.sym} 2180 290 0 1 {name=lb280 sig_type=std_logic lab=ocs2}
C {lab_pin.sym} 2180 350 0 1 {name=lb281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 320 0 1 {name=lb282 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 450 0 0 {name=MNKC
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 450 0 0 {name=lb283 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 2180 420 0 1 {name=lb284 sig_type=std_logic lab=mc}
C {lab_pin.sym} 2180 480 0 1 {name=lb285 sig_type=std_logic lab=kc}
C {lab_pin.sym} 2180 450 0 1 {name=lb286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 580 0 0 {name=MNKD
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 580 0 0 {name=lb287 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 2180 550 0 1 {name=lb288 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2180 610 0 1 {name=lb289 sig_type=std_logic lab=kd}
C {lab_pin.sym} 2180 580 0 1 {name=lb290 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 710 0 0 {name=MNMC
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 710 0 0 {name=lb291 sig_type=std_logic lab=mc}
C {lab_pin.sym} 2180 680 0 1 {name=lb292 sig_type=std_logic lab=kc}
C {lab_pin.sym} 2180 740 0 1 {name=lb293 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 710 0 1 {name=lb294 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 840 0 0 {name=MNMD
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 840 0 0 {name=lb295 sig_type=std_logic lab=mc}
C {lab_pin.sym} 2180 810 0 1 {name=lb296 sig_type=std_logic lab=kd}
C {lab_pin.sym} 2180 870 0 1 {name=lb297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 840 0 1 {name=lb298 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2160 970 0 0 {name=CT
model=cap_cmim
w=34u
l=34u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2160 940 0 1 {name=lb299 sig_type=std_logic lab=vtz}
C {lab_pin.sym} 2160 1000 0 1 {name=lb300 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 1360 0 0 {name=CC
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1260 1330 0 1 {name=lb402 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 1390 0 1 {name=lb403 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 960 840 0 0 {name=CB
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X
}
C {lab_pin.sym} 960 810 0 1 {name=lb400 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 960 870 0 1 {name=lb401 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1380 970 0 0 {name=RZA
w=0.5u
l=3.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1380 940 0 1 {name=lb404 sig_type=std_logic lab=va}
C {lab_pin.sym} 1380 1000 0 1 {name=lb405 sig_type=std_logic lab=vaz}
C {sg13g2_pr/rppd.sym} 2280 970 0 0 {name=RZB
w=0.5u
l=3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2280 940 0 1 {name=lb406 sig_type=std_logic lab=vtn}
C {lab_pin.sym} 2280 1000 0 1 {name=lb407 sig_type=std_logic lab=vtz}
