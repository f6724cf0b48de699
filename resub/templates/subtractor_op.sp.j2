* resub subtractor operating points {{ title }}
{% for line in header %}{{ line }}
{% endfor %}
{% for path in includes %}.include {{ path }}
{% endfor %}
{% for variant in variants %}
{% if variant.schematic %}{{ variant.schematic }}{% endif %}
.subckt resub_replica_{{ variant.name }} B VDD VSS
{% for finger in range(variant.m1.fingers) -%}
XM1_{{ finger }} B B X VSS {{ nmos }} w={{ variant.m1.w }}{{ unit }} l={{ variant.m1.l }}{{ unit }}
{% endfor -%}
{% for finger in range(variant.m2.fingers) -%}
XM2_{{ finger }} X B Y VSS {{ nmos }} w={{ variant.m2.w }}{{ unit }} l={{ variant.m2.l }}{{ unit }}
{% endfor -%}
{% for finger in range(variant.m3.fingers) -%}
XM3_{{ finger }} Y VDD VSS VSS {{ nmos }} w={{ variant.m3.w }}{{ unit }} l={{ variant.m3.l }}{{ unit }}
{% endfor -%}
.ends

* bias from the replica, gate sources in series with G1 and G2
iref_{{ variant.name }} vdd b_{{ variant.name }} {{ iref }}
xrep_{{ variant.name }} b_{{ variant.name }} vdd 0 resub_replica_{{ variant.name }}
v1_{{ variant.name }} g1_{{ variant.name }} b_{{ variant.name }} 0
v2_{{ variant.name }} g2_{{ variant.name }} b_{{ variant.name }} 0
vout_{{ variant.name }} out_{{ variant.name }} 0 {{ vint }}
xdut_{{ variant.name }} out_{{ variant.name }} g1_{{ variant.name }} g2_{{ variant.name }} vdd 0 {{ variant.cell }}
{% endfor %}
vdd vdd 0 {{ vdd }}

.control
op
{% for variant in variants %}
print v(b_{{ variant.name }})
let isub_{{ variant.name }} = -i(vout_{{ variant.name }})
print isub_{{ variant.name }}
{% if variant.probe %}print {{ variant.probe }}[vth]
print {{ variant.probe }}[vds]
{% endif %}
{% for sign, dv in steps %}
alter v2_{{ variant.name }} dc={{ dv }}
op
let m2{{ sign }}_{{ variant.name }} = -i(vout_{{ variant.name }})
print m2{{ sign }}_{{ variant.name }}
alter v2_{{ variant.name }} dc=0
alter v1_{{ variant.name }} dc={{ dv }}
op
let m1{{ sign }}_{{ variant.name }} = -i(vout_{{ variant.name }})
print m1{{ sign }}_{{ variant.name }}
alter v1_{{ variant.name }} dc=0
{% endfor %}
{% for index, level in sweep %}
alter vout_{{ variant.name }} dc={{ level }}
op
let vint{{ index }}_{{ variant.name }} = -i(vout_{{ variant.name }})
print vint{{ index }}_{{ variant.name }}
{% endfor %}
alter vout_{{ variant.name }} dc={{ vint }}
{% endfor %}
.endc
.end
