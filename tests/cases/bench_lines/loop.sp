* ==============================================================================
* loop.sp  ideal stand-ins for the nodes that the loop benches read
* ==============================================================================
.param vdd=3.3 vin=0.9 sw_high=1
.param tilt=1 state_step=4 pin_tilt=1 ugf=0.5meg twopi=6.283185307179586

* 60 degrees at 0.9 V, 10 degrees more or less at 0.2 and 1.6 V, and 4 more with the rise tripped
.param margin={60 + tilt * 10 * (vin - 0.9) / 0.7 + state_step * sw_high}
.param pole={ugf * tan(margin * twopi / 360)}

* detector pins, DB from 1.1 to 2.5 nA over the three levels and DF 1 nA
VPDB  db    0     {vdd}
VPSW  sw    0     0
VPDF  df    0     {vdd}
RPDB  db    0     {vdd / ((1.8 + pin_tilt * (vin - 0.9)) * 1n)}
RPDF  df    0     3.3g

* integrator and a second pole placed for the margin at the unity-gain frequency
VIN   inp   0     {vin}
GINT  0     mid   inp   inn   1m
CINT  mid   0     {1m / (twopi * ugf * sqrt(1 + (ugf / pole) ** 2))}
RINT  mid   0     1t
EPOLE lag   0     mid   0     1
RPOLE lag   out   1k
CPOLE out   0     {1 / (twopi * pole * 1k)}

* loop break, closed at DC and open above 0.01 Hz
LBRK  out   inn   1g
CBRK  inn   src   1
VAC   src   0     dc 0 ac 1
