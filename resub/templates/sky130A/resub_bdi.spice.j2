* resub_bdi {{ kit }}
.subckt resub_bdi DET VINT VREF VAZR AZ AZB VBP VBPC VBNC OUT GINT CAZ VDD VSS

* tail and input pair, each pair device in an n-well on the common source
XMT S VBP VDD VDD {{ pmos }} w={{ tail.w }} l={{ tail.l }}
XM1 P1 DET S S {{ pmos }} w={{ pair.w }} l={{ pair.l }}
XM2 P2 VREF S S {{ pmos }} w={{ pair.w }} l={{ pair.l }}

* cascodes of the pair
XMP1 OUT VBPC P1 VDD {{ pmos }} w={{ cascode.w }} l={{ cascode.l }}
XMP2 DIODE VBPC P2 VDD {{ pmos }} w={{ cascode.w }} l={{ cascode.l }}

* cascode mirror load, its bottom gates on the diode side
XMC1 DIODE VBNC N1 VSS {{ nmos }} w={{ load.w }} l={{ load.l }}
XMB1 N1 DIODE VSS VSS {{ nmos }} w={{ load.w }} l={{ load.l }}
XMC2 OUT VBNC N2 VSS {{ nmos }} w={{ load.w }} l={{ load.l }}
XMB2 N2 DIODE VSS VSS {{ nmos }} w={{ load.w }} l={{ load.l }}

* auxiliary pair that holds the auto-zero correction on CAZ against VAZR, near the output's working level
XMTA SA VBP VDD VDD {{ pmos }} w={{ aux_tail.w }} l={{ aux_tail.l }}
XA1 DIODE VAZR SA SA {{ pmos }} w={{ aux.w }} l={{ aux.l }}
XA2 OUT CAZ SA SA {{ pmos }} w={{ aux.w }} l={{ aux.l }}

* injection device in an n-well on DET, its gate tied to OUT by the pixel
XMINT VINT GINT DET DET {{ pmos }} w={{ m_int.w }} l={{ m_int.l }}

* auto-zero switches: DET to VREF, and the output onto CAZ
XS1 DET AZB VREF VDD {{ pmos }} w={{ short_switch.w }} l={{ short_switch.l }}
XS2 OUT AZ CAZ VSS {{ nmos }} w={{ switch.w }} l={{ switch.l }}

* compensation and storage capacitors
XCC OUT VSS {{ mim }} w={{ compensation.w }} l={{ compensation.l }}
XCAZ CAZ VSS {{ mim }} w={{ storage.w }} l={{ storage.l }}
.ends resub_bdi
