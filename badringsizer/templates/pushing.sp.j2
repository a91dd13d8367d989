* pushing: ring core at a fixed itail, frequency against supply
.option rshunt=1e12
{% for library, section in sections %}.lib {{ library }} {{ section }}
{% endfor %}.temp {{ temp }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Iref ibias 0 20u
Itl vdd itail {{ itail }}
Ikick 0 o1p pulse(0 50u 0.2n 0.1n 0.1n 0.3n 1)
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n vnb vcb ring_core
* what ring_vco hangs on each ring node and the core's MIM gave up (python -m badringsizer size, converter_cap):
* two converter inputs of 8.6 fF and 14.8 fF of wiring
Cc1p o1p 0 32f
Cc1n o1n 0 32f
Cc2p o2p 0 32f
Cc2n o2n 0 32f
Cc3p o3p 0 32f
Cc3n o3n 0 32f
Cc4p o4p 0 32f
Cc4n o4n 0 32f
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
