* resub_bdi {{ kind }} bench {{ title }}
{% for line in header %}{{ line }}
{% endfor %}
{% for path in includes %}.include {{ path }}
{% endfor %}
{{ schematic }}
* KLU solves the extracted RC network two to three times faster; under HSPICE compatibility every point of the DC
* sweep restarts from a fresh operating point with gmin stepping, so the solver sets the headroom bench's cost
.options reltol=1e-5 klu

* supplies, reference and biases from the periphery
vdd vdd 0 {{ vdd }}
vref vref 0 {{ vref }}
vbnc vbnc 0 {{ vbnc }}
vbpc vbpc 0 {{ vbpc }}
vazr vazr 0 {{ vazr }}
xbias vbp vbp vdd vdd {{ pmos }} w={{ tail.w }} l={{ tail.l }}
ibias vbp 0 {{ tail_current }}

* detector between DET and its common at VREF
idet vref det {{ iback }}
rdet det vref {{ r_det }}
cdet det vref {{ c_det }}

* V_INT held by a source
vint vint 0 {{ vint }}

{% if kind in ("loop", "headroom", "raw") -%}
* loop broken between OUT and M_INT's gate: closed at DC, opened for the AC drive
lbreak out gint 1e15
cdrive gint drive 1
vdrive drive 0 dc 0 ac 1

* CAZ held at its stored value through 1 GOhm, which the off switch's leakage of about 1 pA cannot pull away
rcaz caz hold 1e9
vhold hold 0 0
vaz az 0 {{ vdd }}
vazb azb 0 0
{%- else -%}
* the pixel ties OUT to M_INT's gate; auto-zero for the first {{ az_end }} s
vgint out gint 0
vaz az 0 pwl(0 {{ vdd }} {{ az_end }} {{ vdd }} {{ az_fall }} 0)
vazb azb 0 pwl(0 0 {{ az_end }} 0 {{ az_fall }} {{ vdd }})
{%- endif %}
xdut det vint vref vazr az azb vbp vbpc vbnc out gint caz vdd 0 resub_bdi

.control
{% if kind in ("loop", "headroom") -%}
op
let vcaz = v(caz)
alter vhold dc = $&vcaz
alter vaz dc = 0
alter vazb dc = {{ vdd }}
{% elif kind == "raw" -%}
* no correction: CAZ at VAZR, so DET - VREF is the amplifier's own offset
alter vhold dc = {{ vazr }}
alter vaz dc = 0
alter vazb dc = {{ vdd }}
{% endif -%}
{% if kind == "loop" -%}
op
let offset_mv = (v(det) - v(vref)) * 1000
let out_v = v(out)
print offset_mv out_v
{% if probe %}print {{ probe }}[gm] {{ probe }}[id]
{% endif -%}
ac dec 20 1 1e8
let loop = -v(out) / v(gint)
let gain_db = db(loop)
meas ac dc_gain_db find gain_db at=1
meas ac crossing_hz when gain_db=0
let phase = 180 / pi * cph(loop)
meas ac phase_at_crossing find phase at=crossing_hz
let phase_margin_deg = 180 + phase_at_crossing
print dc_gain_db crossing_hz phase_margin_deg
{%- elif kind == "raw" -%}
op
let offset_mv = (v(det) - v(vref)) * 1000
let out_v = v(out)
print offset_mv out_v
{%- elif kind == "headroom" -%}
dc vint {{ vint_low }} {{ vint_high }} 0.01
let det_uv = (v(det) - v(vref)) * 1e6
meas dc det_least min det_uv
meas dc det_greatest max det_uv
let det_shift_uv = det_greatest - det_least
let top = length(v(det)) - 1
let vsd_int_top_v = v(det)[top] - v(vint)[top]
print det_shift_uv vsd_int_top_v
{%- else -%}
tran {{ step }} {{ stop }}
meas tran det_end find v(det) at={{ stop }}
meas tran det_early find v(det) at={{ early }}
let offset_mv = (det_end - {{ vref }}) * 1000
let drift_mv = (det_end - det_early) * 1000
* settle to the line through the two late points, so that the slow drift from leakage onto CAZ is left out
let drift_slope = (det_end - det_early) / ({{ stop }} - {{ early }})
let det_error = abs(v(det) - det_end - (time - {{ stop }}) * drift_slope)
meas tran settled_at when det_error={{ settle_band }} fall=last
let settle_us = (settled_at - {{ az_fall }}) * 1e6
print offset_mv drift_mv settle_us
{%- endif %}
.endc
.end
