* resub subtractor at a fixed bias {{ title }}
{% for line in header %}{{ line }}
{% endfor %}
{{ schematic }}
vb b 0 {{ vb }}
v1 g1 b 0
v2 g2 b 0
vout out 0 {{ vint }}
vdd vdd 0 {{ vdd }}
xdut out g1 g2 vdd 0 resub_subtractor

.control
op
let isub = -i(vout)
print isub
print {{ probe }}[vth]
alter v2 dc={{ dv }}
op
let m2p = -i(vout)
print m2p
alter v2 dc=-{{ dv }}
op
let m2n = -i(vout)
print m2n
.endc
.end
