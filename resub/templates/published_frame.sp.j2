* resub published operating point {{ title }}
{% for line in header %}{{ line }}
{% endfor %}
.include {{ netlist }}
.options reltol=1e-4

* VB held by a source at the replica's DC voltage. A bare replica node would be kicked by every pulse, while the
* real bias line is decoupled in the periphery of the array.
vb b 0 {{ vb }}
xdut out b b p 0 resub_subtractor

* bench: integration capacitor, background current, sense source into OUT
cint vint 0 {{ c_int }}
iback 0 vint {{ iback }}
vsense vint out 0
.ic v(vint)={{ v_r }}
{{ pulses }}
.control
save v(vint) i(vsense)
tran 1u {{ stop }}
meas tran vend find v(vint) at={{ stop }}
meas tran vleast min v(vint) from=0 to={{ stop }}
meas tran vgreatest max v(vint) from=0 to={{ stop }}
meas tran first integ i(vsense) from={{ first[0] }} to={{ first[1] }}
meas tran total integ i(vsense) from=0 to={{ stop }}
print vend
print vleast
print vgreatest
print first
print total

* measure a rail crossing only where there is one, because a failed measure prints an error line that fails the run
if vgreatest > {{ vdd }}
  meas tran top when v(vint)={{ vdd }} rise=1
  print top
end
if vleast < 0
  meas tran bottom when v(vint)=0 fall=1
  print bottom
end
.endc
.end
