* ==============================================================================
* rig_core.sp  string, code inputs and line around one channel
* ==============================================================================

* string between REFL and REFH, 20 Ohm drives
VREFL refl  0     0.2
VREFH refh  0     1.6012
RREFL refl  t0    20
RREFH refh  t31   20
XSTR  t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+     t24 t25 t26 t27 t28 t29 t30 t31 0 tachy_string

* code inputs through 1 kOhm, sources cs and csn in the deck
RD0   cs0   d0    1k
RDN0  csn0  dn0   1k
RD1   cs1   d1    1k
RDN1  csn1  dn1   1k
RD2   cs2   d2    1k
RDN2  csn2  dn2   1k
RD3   cs3   d3    1k
RDN3  csn3  dn3   1k
RD4   cs4   d4    1k
RDN4  csn4  dn4   1k

* channel and line
.include netlist/tachy_channel.sp
.include bench/line.sp
XDUT  vdd vddo 0 ibias d0 d1 d2 d3 d4 dn0 dn1 dn2 dn3 dn4
+     t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+     t24 t25 t26 t27 t28 t29 t30 t31 out tachy_channel
XLINE out   far   tachy_line
