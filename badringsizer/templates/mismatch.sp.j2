* mismatch samples of {{ model }}, {{ count }} devices of {{ width }} um x {{ length }} um
.lib cornerMOSlv.lib mos_{{ corner }}_mismatch
.temp {{ temp }}
{%- set sign = polarity %}

Vd dd 0 {{ sign * vds_saturation }}
Vg g 0 0
{%- if sign > 0 %}
Vmref dd dref 0
{%- else %}
Vmref dref dd 0
{%- endif %}
Xref dref g 0 0 {{ model }} w={{ width }}u l={{ length }}u ng=1 m=1 mm_ok=0
{%- for k in range(count) %}
{%- if sign > 0 %}
Vm{{ k }} dd d{{ k }} 0
{%- else %}
Vm{{ k }} d{{ k }} dd 0
{%- endif %}
X{{ k }} d{{ k }} g 0 0 {{ model }} w={{ width }}u l={{ length }}u ng=1 m=1
{%- endfor %}

.control
set numdgt=9

* THRESHOLD
* The crossing is found on the log of the current, which is linear in the gate voltage in weak inversion.
dc Vg 0 {{ sign * sweep_stop }} {{ sign * sweep_step }}
let lnref = ln(abs(i(Vmref)))
meas dc vgs_ref when lnref={{ log_current }}
meas dc vgs_ref_low when lnref={{ log_current - log_step }}
meas dc vgs_ref_high when lnref={{ log_current + log_step }}
{%- for k in range(count) %}
let ln{{ k }} = ln(abs(i(Vm{{ k }})))
meas dc vgs_{{ k }} when ln{{ k }}={{ log_current }}
{%- endfor %}

* CURRENT FACTOR
alter Vd dc={{ sign * vds_linear }}
dc Vg {{ sign * (vgs_linear - gate_step) }} {{ sign * (vgs_linear + gate_step) }} {{ sign * gate_step }}
let id_ref_low = abs(i(Vmref)[0])
let id_ref = abs(i(Vmref)[1])
let id_ref_high = abs(i(Vmref)[2])
print id_ref_low id_ref id_ref_high
{%- for k in range(count) %}
let id_{{ k }} = abs(i(Vm{{ k }})[1])
print id_{{ k }}
{%- endfor %}

* DRAWN PARAMETERS
{%- for k in range(count) %}
let drawn_vt_{{ k }} = @n.x{{ k }}.n{{ model }}[delvto]
let drawn_beta_{{ k }} = @n.x{{ k }}.n{{ model }}[factuo] * @n.x{{ k }}.n{{ model }}[w] / @n.x{{ k }}.n{{ model }}[l]
print drawn_vt_{{ k }} drawn_beta_{{ k }}
{%- endfor %}
.endc
.end
