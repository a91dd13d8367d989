* presets: follower currents of the power-up presets at the core's operating point
.option rshunt=1e12
{% for library, section in sections %}.lib {{ library }} {{ section }}
{% endfor %}.temp {{ temp }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Iref ibias 0 20u
Itl vdd itail {{ itail }}
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n vnb vcb ring_core
.control
op
{% for name in followers %}let {{ name }}_ids = @n.xdut.x{{ name }}.nsg13_lv_nmos[ids]
echo "{{ name }}_ids = ${{ '&' }}{{ name }}_ids"
{% endfor %}.endc
.end
