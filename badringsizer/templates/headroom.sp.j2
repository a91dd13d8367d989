* headroom: ring core at its balanced operating point
.option rshunt=1e12
{% for library, section in sections %}.lib {{ library }} {{ section }}
{% endfor %}.temp {{ temp }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Iref ibias 0 {{ ibias }}
Itl vdd itail {{ itail }}
XDUT vdd 0 ibias itail o1p o1n o2p o2n o3p o3n o4p o4n vnb vcb ring_core
.control
op
{% for name, path in devices %}let {{ name }}_vds = abs(@{{ path }}[vds])
let {{ name }}_vdss = abs(@{{ path }}[vdss])
echo "{{ name }}_vds = ${{ '&' }}{{ name }}_vds"
echo "{{ name }}_vdss = ${{ '&' }}{{ name }}_vdss"
{% endfor %}{% for node in nodes %}echo "{{ node | replace('.', '_') }} = $&v({{ node }})"
{% endfor %}.endc
.end
