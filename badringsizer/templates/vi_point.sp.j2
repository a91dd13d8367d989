* V-to-I converter: degenerated nmos at one control voltage
{% for library, section in sections %}.lib {{ library }} {{ section }}
{% endfor %}.temp {{ temp }}
Vd d 0 0.6
Vc c 0 {{ vctrl }}
XM1 d c s 0 sg13_lv_nmos w={{ width }}u l={{ length }}u ng=1 m=1
XR1 s 0 0 rppd w=0.5u l={{ resistor_length }}u m=1 b=0
.control
op
let current = abs(i(Vd))
echo "current = $&current"
.endc
.end
