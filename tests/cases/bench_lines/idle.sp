* ==============================================================================
* idle.sp  ideal stand-ins for the nodes that the idle bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

* supplies, 6 uA from VDD after 20 us of 20 uA and 5 uA from VDDO
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IDD   vdd   0     pwl(0 20u 10u 20u 20u 6u)
IDDO  vddo  0     5u

* far end on code 15
VFAR  far   0     0.878
