* ==============================================================================
* step_rig.sp  channel, line and codes of the full-scale steps
* ==============================================================================
.include bench/rig.sp
.include bench/op_hold.sp

* supplies and reference
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u

.include bench/step_codes.sp

* input load of the other 479 channels on the used taps
CT0   t0    0     34p
CT15  t15   0     34p
CT16  t16   0     34p
CT31  t31   0     34p
