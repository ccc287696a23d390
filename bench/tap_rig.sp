* ==============================================================================
* tap_rig.sp  string, level shifters and tree, loaded by the input pair
* ==============================================================================
.include bench/rig_string.sp

VDD   vdd   0     {vdd}

* level shifters and tree as tachy_channel joins them
* The buffer's input pair loads the tree output with its gates alone, so the benches hold a
* copy of the pair's gates, inverted as in the buffer, and none of the buffer's loops.
XLS0  d0 dn0 s0 sn0 vdd 0 tachy_levelshift
XLS1  d1 dn1 s1 sn1 vdd 0 tachy_levelshift
XLS2  d2 dn2 s2 sn2 vdd 0 tachy_levelshift
XLS3  d3 dn3 s3 sn3 vdd 0 tachy_levelshift
XLS4  d4 dn4 s4 sn4 vdd 0 tachy_levelshift
XTREE t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+     t24 t25 t26 t27 t28 t29 t30 t31 s0 s1 s2 s3 s4 sn0 sn1 sn2 sn3 sn4 vin vdd 0 tachy_tree
XMPB1 vdd   vin   vdd   vdd  sg13_hv_pmos w=5u   l=2u    ng=1
XMPB2 vdd   vin   vdd   vdd  sg13_hv_pmos w=5u   l=2u    ng=1
