* loopgain: one bias loop of the ring core broken at its OTA's sense input
.option rshunt=1e12
{% for library, section in sections %}.lib {{ library }} {{ section }}
{% endfor %}.temp {{ temp }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Iref ibias 0 20u
Itl vdd itail {{ itail }}
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n vnb vcb ring_core
.control
ac dec 40 1e5 1e10
let loop = -v(xdut.{{ node }}) / v(xdut.loop_in)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac unity_hz when magnitude=0 fall=1
meas ac phase_at_unity find phase at=unity_hz
meas ac gain_10mhz_db find magnitude at=10e6
let margin_deg = 180 + phase_at_unity
echo "unity_hz = $&unity_hz"
echo "margin_deg = $&margin_deg"
echo "gain_10mhz_db = $&gain_10mhz_db"
.endc
.end
