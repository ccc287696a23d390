* ==============================================================================
* rig_string.sp  string between REFL and REFH, 20 Ohm drives
* ==============================================================================
VREFL refl  0     0.2
VREFH refh  0     1.6012
RREFL refl  t0    20
RREFH refh  t31   20
XSTR  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+     t24 t25 t26 t27 t28 t29 t30 t31 0 tachy_string
