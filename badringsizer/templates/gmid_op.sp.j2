* operating point of one {{ model }}, {{ section }}, {{ temp }} C
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}
Vd d 0 {{ vds }}
Vg g 0 {{ vgs }}
XM1 d g 0 0 {{ model }} w={{ width }}u l={{ length }}u ng=1 m=1
.control
op
let id_a = abs(i(Vd))
let gm_a = @n.xm1.n{{ model }}[gm]
echo "id = $&id_a"
echo "gm = $&gm_a"
.endc
.end
