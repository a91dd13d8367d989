.subckt converter vdd vss inp inn out vbn
XCn inn xn cap_cmim w=9.0u l=9.0u
XN1n yn xn vss vss sg13_lv_nmos w=1.8u l=0.26u ng=1
XP1n yn xn vdd vdd sg13_lv_pmos w=2.7u l=0.26u ng=1
XRn xn vss yn vdd sg13_lv_pmos w=0.15u l=4.0u ng=1
XRNn xn vdd yn vss sg13_lv_nmos w=0.15u l=4.0u ng=1
Cpxn xn vss 1e-15
Cpyn yn vss 1e-15
XN2 z yn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XP2 z yn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XN3 out z vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XP3 out z vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
Cpz z vss 1e-15
Cpo out vss 1e-15
.ends converter
