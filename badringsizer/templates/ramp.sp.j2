* ramp: ring core from a supply ramp, both bias loops start, then the kick
.option rshunt=1e12
{% for library, section in sections %}.lib {{ library }} {{ section }}
{% endfor %}.temp {{ temp }}
.include {{ netlist }}
Vdd vdd 0 pwl(0 0 {{ ramp }}n {{ vdd }})
Iref ibias 0 20u
Itl vdd itail {{ itail }}
Ikick 0 o1p pulse(0 50u {{ kick }}n 0.1n 0.1n 0.3n 1)
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n ring_core
.control
tran 20p {{ stop }}n uic
wrdata ramp.txt v(vdd) v(o1p) v(o1n) v(xdut.lrep) v(xdut.rep) v(xdut.vsref) v(xdut.vbp) v(xdut.vtn)
.endc
.end
