* ==============================================================================
* hold.sp  ideal stand-ins for the nodes that the hold bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

* supplies, the pull-up boosted after each code edge and held at 6, 5.5 and 5 uA
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IPULL vddo  0     pwl(0 5u 5u 5u 5.5u 20u 15u 6u 50u 6u 50.5u 20u 60u 5.5u 95u 5.5u 95.5u 20u
+                     105u 5u 140u 5u)

* far end, codes 31, 0 and 15
VFAR  far   0     pwl(0 0.2 5u 0.2 7u 1.6012 50u 1.6012 52u 0.2 95u 0.2 97u 0.878)
