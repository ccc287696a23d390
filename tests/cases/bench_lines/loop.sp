* ==============================================================================
* loop.sp  ideal stand-ins for the nodes that the loop benches read
* ==============================================================================
.param vdd=3.3 vin=0.9 sw_high=1
.param ugf=0.5meg pole={ugf*sqrt(3)} twopi=6.283185307179586

* detector pins, 1 nA each from DB and DF
VPDB  db    0     {vdd}
VPSW  sw    0     0
VPDF  df    0     {vdd}
RPDB  db    0     3.3g
RPDF  df    0     3.3g

* integrator and a second pole at sqrt(3) times the unity-gain frequency, so 60 degrees
* of phase margin at 0.5 MHz
VIN   inp   0     {vin}
GINT  0     mid   inp   inn   1m
CINT  mid   0     {1m / (twopi * ugf * sqrt(4 / 3))}
RINT  mid   0     1t
EPOLE lag   0     mid   0     1
RPOLE lag   out   1k
CPOLE out   0     {1 / (twopi * pole * 1k)}

* loop break, closed at DC and open above 0.01 Hz
LBRK  out   inn   1g
CBRK  inn   src   1
VAC   src   0     dc 0 ac 1
