* ==============================================================================
* partial.sp  ideal stand-ins for the nodes that the partial bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}

* far end, codes 16, 17, 19, 23, 19, 17 and 16, 40, 5, 10 and 20 mV over the rises
VFAR  far   0     pwl(0 0.2 5u 0.2 6u 0.9632 7u 0.9632 9u 0.9232 35u 0.9232 36u 0.9734
+                     37u 0.9684 50u 0.9684 51u 1.0688 52u 1.0588 65u 1.0588 66u 1.2596
+                     67u 1.2396 80u 1.2396 81u 1.0588 95u 1.0588 96u 0.9684 110u 0.9684
+                     111u 0.9232)
VOUT  out   0     0.9

* channel, switch openings 1, 2, 0 and 1 on the rises, fall trips 1, 2 and 0 on the falls
XDUT  vdd   stand_in_channel

.subckt stand_in_channel vdd
VGATE gate  0     0.64
VPUB  pub   0     2.7
VSW   sw    0     pwl(0 0 5.19u 0 5.21u {vdd} 6.5u {vdd} 6.52u 0 35.19u 0 35.21u {vdd}
+                     35.6u {vdd} 35.62u 0 36.19u 0 36.21u {vdd} 36.6u {vdd} 36.62u 0
+                     65.19u 0 65.21u {vdd} 66.5u {vdd} 66.52u 0)
VDF   df    0     pwl(0 {vdd} 80.19u {vdd} 80.21u 0 81.5u 0 81.52u {vdd} 95.19u {vdd} 95.21u 0
+                     95.6u 0 95.62u {vdd} 96.19u {vdd} 96.21u 0 96.6u 0 96.62u {vdd})
.ends
