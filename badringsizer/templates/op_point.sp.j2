* operating point of one {{ model }}
.lib cornerMOSlv.lib mos_{{ corner }}
.temp {{ temp }}
Vd d 0 {{ vds }}
Vg g 0 {{ vgs }}
XM1 d g 0 0 {{ model }} w={{ width }}u l={{ length }}u ng=1 m=1
.control
op
let id_a = abs(i(Vd))
echo "id = $&id_a"
.endc
.end
