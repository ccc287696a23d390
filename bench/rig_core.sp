* ==============================================================================
* rig_core.sp  string and line around one channel
* ==============================================================================

.include bench/rig_string.sp

* channel and line
.include netlist/tachy_channel.sp
.include bench/line.sp
XDUT  vdd vddo 0 ibias d0 d1 d2 d3 d4 dn0 dn1 dn2 dn3 dn4
+     t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+     t24 t25 t26 t27 t28 t29 t30 t31 out tachy_channel
XLINE out   far   tachy_line
