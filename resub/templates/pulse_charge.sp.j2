* resub pulse charge {{ title }}
{% for line in header %}{{ line }}
{% endfor %}
.include {{ netlist }}
.options {{ options }}

{% if network -%}
* VB through one pixel's share of the array's bias line
vb bsource 0 {{ vb }}
rvb bsource b {{ network[0] }}
cvb b 0 {{ network[1] }}
{%- else -%}
* VB held by a source at the replica's voltage
vb b 0 {{ vb }}
{%- endif %}
xdut vint b b p 0 resub_subtractor
vdd vdd 0 {{ vdd }}

* V_INT held by a source at each level with the frame's ripple on it; a unit mirror integrates the source's
* current on 1 pF, so v(q) counts the charge in pC
vhold vint ripple {{ levels[0] }}
{{ ripple }}
fcount q 0 vhold 1
ccount q 0 1p
rcount q 0 1e18
.ic v(q)=0

{{ pulses }}
.control
set numdgt=12
save v(q)
{% for level in levels -%}
alter vhold dc={{ level }}
tran {{ step }} {{ stop }}
{% for start, end in windows -%}
meas tran begin{{ loop.index0 }} find v(q) at={{ start }}
meas tran end{{ loop.index0 }} find v(q) at={{ end }}
let charge{{ loop.index0 }} = (end{{ loop.index0 }} - begin{{ loop.index0 }}) * 1e-12
{% endfor -%}
{% set outer = loop.index0 -%}
{% for _ in windows -%}
let level{{ outer }}_charge{{ loop.index0 }} = charge{{ loop.index0 }}
print level{{ outer }}_charge{{ loop.index0 }}
{% endfor -%}
{% endfor -%}
.endc
.end
