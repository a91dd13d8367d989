* converter supply current and input capacitance at {{ corner }}, {{ temp }} C
.lib cornerMOSlv.lib mos_{{ corner }}
.temp {{ temp }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Vbias sup 0 {{ vdd }}
Ibias sup vbn 20u
XMB vbn vbn 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
Vinp inp 0 sin({{ vdd - 0.1 }} 0.0875 528meg)
Vinn inn 0 sin({{ vdd - 0.1 }} -0.0875 528meg)
XDUT vdd 0 inp inn out vbn converter
Cload out 0 20f
.control
tran 2p 12n
meas tran supply avg i(Vdd) from=7.5758n to=11.3636n
let quadrature = cos(2 * 3.14159265 * 528e6 * time)
let qp = i(Vinp) * quadrature
let qn = i(Vinn) * quadrature
meas tran fp integ qp from=7.5758n to=11.3636n
meas tran fn integ qn from=7.5758n to=11.3636n
let idd_ua = -supply * 1e6
let cin_ff = (fn - fp) / (3.7879e-9 * 0.0875 * 2 * 3.14159265 * 528e6) * 1e15
echo "idd_ua = $&idd_ua"
echo "cin_ff = $&cin_ff"
.endc
.end
