* ==============================================================================
* offset.sp  ideal stand-ins for the nodes that the offset bench reads
* ==============================================================================
.param vdd=3.3

VDD   vdd   0     {vdd}

* far end 3.1 mV over the input
VIN   vsrc  0     0.9
VFAR  far   0     0.9031

* detector outputs idle
VDB   db    0     {vdd}
VSW   sw    0     0
VDF   df    0     {vdd}
