* resub_bdi {{ kit }}
.subckt resub_bdi DET VINT VREF VAZR AZ AZB VBP VBPC VBNC OUT GINT CAZ VDD VSS
{%- macro device(name, drain, gate, source, bulk, model, size) %}
{%- if name in series %}
{%- set nets = [drain] + series[name] + [source] %}
{%- for section in range(nets | length - 1) %}
{{ name }}_{{ section }} {{ nets[section] }} {{ gate }} {{ nets[section + 1] }} {{ bulk }} {{ model }} w={{ size.w }} l={{ size.l / (nets | length - 1) }}
{%- endfor %}
{%- else %}
{%- for finger in range(fingers[name][0]) %}
{{ name }}_{{ finger }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ fingers[name][1] }} l={{ size.l }}
{%- endfor %}
{%- endif %}
{%- endmacro %}

* tail and input pair, each pair device in an n-well on the common source
{{- device("XMT", "S", "VBP", "VDD", "VDD", pmos, tail) }}
{{- device("XM1", "P1", "DET", "S", "S", pmos, pair) }}
{{- device("XM2", "P2", "VREF", "S", "S", pmos, pair) }}

* cascodes of the pair
{{- device("XMP1", "OUT", "VBPC", "P1", "VDD", pmos, cascode) }}
{{- device("XMP2", "DIODE", "VBPC", "P2", "VDD", pmos, cascode) }}

* cascode mirror load, its bottom gates on the diode side, each device as two series halves
{{- device("XMC1", "DIODE", "VBNC", "N1", "VSS", nmos, load) }}
{{- device("XMB1", "N1", "DIODE", "VSS", "VSS", nmos, load) }}
{{- device("XMC2", "OUT", "VBNC", "N2", "VSS", nmos, load) }}
{{- device("XMB2", "N2", "DIODE", "VSS", "VSS", nmos, load) }}

* auxiliary pair that holds the auto-zero correction on CAZ against VAZR, near the output's working level,
* each pair device as two series halves
{{- device("XMTA", "SA", "VBP", "VDD", "VDD", pmos, aux_tail) }}
{{- device("XA1", "DIODE", "VAZR", "SA", "SA", pmos, aux) }}
{{- device("XA2", "OUT", "CAZ", "SA", "SA", pmos, aux) }}

* injection device in an n-well on DET, its gate tied to OUT by the pixel
{{- device("XMINT", "VINT", "GINT", "SINT", "DET", pmos, m_int) }}

* auto-zero switches: DET to VREF, and the output onto CAZ
{{- device("XS1", "DET", "AZB", "VREF", "VDD", pmos, short_switch) }}
{{- device("XS2", "OUT", "AZ", "CAZ", "VSS", nmos, switch) }}

* M_INT's source on DET, and on VREF during auto-zero
{{- device("XS3", "DET", "AZ", "SINT", "VDD", pmos, isolation) }}
{{- device("XS4", "SINT", "AZB", "VREF", "VDD", pmos, isolation) }}

* dummies at the diffusion ends and between the halves, held off
{% for dummy in dummies -%}
XD_{{ loop.index0 }} {{ dummy.drain }} {{ dummy.gate }} {{ dummy.source }} {{ dummy.bulk }} {{ pmos if dummy.kind == "p" else nmos }} w={{ dummy.width }} l={{ dummy_length }}
{% endfor %}
* compensation and storage capacitors
XCC OUT VSS {{ mim }} w={{ compensation.w }} l={{ compensation.l }}
XCAZ CAZ VSS {{ mim }} w={{ storage.w }} l={{ storage.l }}
.ends resub_bdi
