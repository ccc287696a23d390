* full-scale rise of the channel through the line, for the mismatch samples
* ==============================================================================
* rise.sp  settling of code 0 to 31, far end
* ==============================================================================
.include bench/step_rig.sp

.control
save far out vdd v(xdut.gate) v(xdut.pub) v(xdut.vbp) v(xdut.xbst.det) v(xdut.sw) v(xdut.df) vddo#branch
set filetype=binary
tran 5n 50u
write rise.raw far out
.endc

.include bench/step_rise.sp
.end
