* resub_subtractor {{ kit }}
.subckt resub_subtractor OUT G1 G2 P VSS

* cascode M1, one instance a finger
{% for finger in range(m1.fingers) -%}
XM1_{{ finger }} OUT G1 X VSS {{ nmos }} w={{ m1.w }}u l={{ m1.l }}u
{% endfor %}
* current source M2, one finger in each row
{% for finger in range(m2.fingers) -%}
XM2_{{ finger }} X G2 Y VSS {{ nmos }} w={{ m2.w }}u l={{ m2.l }}u
{% endfor %}
* switch M3
{% for finger in range(m3.fingers) -%}
XM3_{{ finger }} Y P VSS VSS {{ nmos }} w={{ m3.w }}u l={{ m3.l }}u
{% endfor %}
* row-end dummies of rows A and B and of M3's row, held off
{% for dummy in dummies -%}
XD_{{ loop.index0 }} {{ dummy.drain }} VSS {{ dummy.source }} VSS {{ nmos }} w={{ dummy.width }}u l={{ dummy_length }}u
{% endfor %}
.ends resub_subtractor
