* gm/ID sweep of one {{ model }}, {{ section }}, {{ temp }} C, L = {{ length }} um
.lib cornerMOSlv.lib {{ section }}
.temp {{ temp }}
Vd d 0 0
Vg g 0 0
XM1 d g 0 0 {{ model }} w={{ width }}u l={{ length }}u ng=1 m=1
.save i(Vd){% for name in parameters %} @n.xm1.n{{ model }}[{{ name }}]{% endfor %}
.dc Vg 0 {{ vgs_stop }} {{ vgs_step }} Vd {{ vds_start }} {{ vds_stop }} {{ vds_step }}
.end
