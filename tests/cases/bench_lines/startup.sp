* ==============================================================================
* startup.sp  ideal stand-ins for the nodes that the startup bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

VDD   vdd   0     pwl(0 0 5u {vdd})

* far end, in code 0's band from 28 us and in code 31's band from 64 us
VFAR  far   0     pwl(0 0 25u 0 27u 0.24 29u 0.2 60u 0.2 61u 1.6412 62u 1.6412 66u 1.6012)
