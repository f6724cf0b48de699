* resub subtractor frame {{ title }}
{% for line in header %}{{ line }}
{% endfor %}
.include {{ netlist }}
.options {{ options }}

.subckt resub_replica B VDD VSS
{% for finger in range(m1.fingers) -%}
XM1_{{ finger }} B B X VSS {{ nmos }} w={{ m1.w }} l={{ m1.l }}
{% endfor -%}
{% for finger in range(m2.fingers) -%}
XM2_{{ finger }} X B Y VSS {{ nmos }} w={{ m2.w }} l={{ m2.l }}
{% endfor -%}
{% for finger in range(m3.fingers) -%}
XM3_{{ finger }} Y VDD VSS VSS {{ nmos }} w={{ m3.w }} l={{ m3.l }}
{% endfor -%}
.ends

* bias from the replica, the cell's gates tied to VB
iref vdd b {{ iref }}
xrep b vdd 0 resub_replica
xdut vint b b p 0 resub_subtractor
vdd vdd 0 {{ vdd }}

* bench: integration capacitor, background current, V_INT {{ 'held by a source' if hold else 'released from V_R' }}
cint vint 0 {{ c_int }}
{% if hold %}vhold vint 0 {{ hold }}
{% else %}iback 0 vint {{ iback }}
.ic v(vint)={{ v_r }}
{% endif %}
{{ pulses }}
.control
save v(vint) v(b){% if hold %} i(vhold){% endif %}

tran {{ step }} {{ stop }}
print v(b)[0]
{% if hold %}
{% for start, end in windows %}
meas tran charge{{ loop.index0 }} integ i(vhold) from={{ start }} to={{ end }}
{% endfor %}
{% else %}
meas tran vend find v(vint) at={{ stop }}
meas tran vleast min v(vint) from=0 to={{ stop }}
meas tran vgreatest max v(vint) from=0 to={{ stop }}
{% endif %}
.endc
.end
