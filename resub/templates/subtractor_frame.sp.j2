* resub subtractor frame {{ title }}
{% for line in header %}{{ line }}
{% endfor %}
.include {{ netlist }}
.options {{ options }}

* VB held by a source at the schematic replica's voltage from the bias file
vb b 0 {{ vb }}
xdut vint b b p 0 resub_subtractor
vdd vdd 0 {{ vdd }}

{% if hold -%}
* V_INT held by a source, whose current a unit mirror integrates on 1 pF, so v(q) counts the charge in pC
vhold vint 0 {{ hold }}
fcount q 0 vhold 1
ccount q 0 1p
rcount q 0 1e18
.ic v(q)=0
{%- else -%}
* integration capacitor and background current, V_INT released from V_R
cint vint 0 {{ c_int }}
iback 0 vint {{ iback }}
.ic v(vint)={{ v_r }}
{%- endif %}

{{ pulses }}
.control
{% if hold -%}
save v(q)
tran {{ step }} {{ stop }}
{% for start, end in windows -%}
meas tran begin{{ loop.index0 }} find v(q) at={{ start }}
meas tran end{{ loop.index0 }} find v(q) at={{ end }}
let charge{{ loop.index0 }} = (end{{ loop.index0 }} - begin{{ loop.index0 }}) * 1e-12
{% endfor -%}
print {% for _ in windows %}charge{{ loop.index0 }} {% endfor %}
{%- else -%}
save v(vint)
tran {{ step }} {{ stop }}{% if limit is defined and limit %} 0 {{ limit }}{% endif %}
meas tran vend find v(vint) at={{ stop }}
meas tran vleast min v(vint) from=0 to={{ stop }}
meas tran vgreatest max v(vint) from=0 to={{ stop }}
{% for time in peaks -%}
meas tran peak{{ loop.index0 }} find v(vint) at={{ time }}
{% endfor -%}
print vend vleast vgreatest{% for _ in peaks %} peak{{ loop.index0 }}{% endfor %}
{%- endif %}
.endc
.end
