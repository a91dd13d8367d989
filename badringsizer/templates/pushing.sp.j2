* pushing: ring core at a fixed itail, frequency against supply
.option rshunt=1e12
{% for library, section in sections %}.lib {{ library }} {{ section }}
{% endfor %}.temp {{ temp }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Iref ibias 0 20u
Itl vdd itail {{ itail }}
Ikick 0 o1p pulse(0 50u 0.2n 0.1n 0.1n 0.3n 1)
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n ring_core
.control
tran 5p {{ stop }}n
let vd = v(o1p) - v(o1n)
meas tran ta when vd=0 rise=1 td={{ settle }}n
meas tran tb when vd=0 rise={{ periods + 1 }} td={{ settle }}n
meas tran supply avg i(Vdd) from={{ settle }}n to={{ stop }}n
let f_mhz = {{ periods }} / (tb - ta) / 1e6
let idd_ma = -supply * 1e3
echo "f_mhz = $&f_mhz"
echo "idd_ma = $&idd_ma"
.endc
.end
