* ==============================================================================
* step.sp  ideal stand-ins for the nodes that the step bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

* supplies, the pull-up drawn from VDDO
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IPULL vddo  0     pwl(0 5u 5u 5u 5.5u 20u 10u 5.5u 95u 5.5u)

* far end, 40 mV over code 31 at 6 us, back in its band at 8 us, in code 0's band at 53 us
VFAR  far   0     pwl(0 0.2 5u 0.2 6u 1.6412 7u 1.6412 9u 1.6012 50u 1.6012 52u 0.24 54u 0.2)
VOUT  out   0     0.9

* channel, one switch opening during the rise and one fall trip during the fall
XDUT  vdd   stand_in_channel

.subckt stand_in_channel vdd
VGATE gate  0     pwl(0 0.64 50u 0.64 50.4u 0.72 53u 0.64)
VPUB  pub   0     2.7
VVBP  vbp   0     2.6
VSW   sw    0     pwl(0 0 5.19u 0 5.21u {vdd} 6.5u {vdd} 6.52u 0)
VDF   df    0     pwl(0 {vdd} 50.19u {vdd} 50.21u 0 51.5u 0 51.52u {vdd})
XBST  vdd   stand_in_boost
.ends

* boost, the detector through 0.1 V 50 ns ahead of the switch
.subckt stand_in_boost vdd
VDET  det   0     pwl(0 0 5.1u 0 5.2u 0.2)
.ends
