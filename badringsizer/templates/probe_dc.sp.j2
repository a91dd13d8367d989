* dc probe
.lib cornerMOSlv.lib mos_tt
Vd d 0 0.6
Vg g 0 0
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.save v(g) @n.xm1.nsg13_lv_nmos[ids] @n.xm1.nsg13_lv_nmos[gm] @n.xm1.nsg13_lv_nmos[cgg] @n.xm1.nsg13_lv_nmos[vth]
.dc Vg 0 1.2 0.1 Vd 0.2 1.0 0.4
.end
