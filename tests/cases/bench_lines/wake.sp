* ==============================================================================
* wake.sp  ideal stand-ins for the nodes that the wake bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

* supplies, the pull-up at 6 uA after the wake and 5 uA after the fall and rise
VDD   vdd   0     pwl(0 0 5u {vdd})
VDDO  vddo  0     pwl(0 0 5u {vdd})
IPULL vddo  0     pwl(0 0 55u 0 60u 6u 100u 6u 101u 2u 145u 2u 145.5u 20u 160u 5u)

* far end on code 31 from the wake, code 0 from 100 us and code 31 from 145 us
VFAR  far   0     pwl(0 0 55u 0 60u 1.6012 100u 1.6012 102u 0.2 145u 0.2 147u 1.6012)

* channel, one switch opening on the rise
XDUT  vdd   stand_in_channel

.subckt stand_in_channel vdd
VSW   sw    0     pwl(0 0 145.19u 0 145.21u {vdd} 146.5u {vdd} 146.52u 0)
.ends
