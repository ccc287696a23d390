* full-scale rise of the channel through the line, for the mismatch samples
* ==============================================================================
* rise.sp  settling of code 0 to 31, far end
* ==============================================================================
.include bench/step_rig.sp

.control
save far out vdd v(xdut.gate) v(xdut.pub) v(xdut.vbp) v(xdut.xbst.det) v(xdut.sw) v(xdut.df) vddo#branch
set filetype=binary
* The samples' rows bound times, counts and a ratio with wide margins, so this deck steps up to
* 20 ns where the step bench keeps 5 ns for its overshoot. At sf_cold, sample 1, that moved
* rise_us from 3.172 to 3.180 us and the overshoot from 6.16 to 5.84 mV, and left the opening
* count and rearm_ratio as they were.
tran 5n 50u 0 20n
write rise.raw far out
.endc

.include bench/step_rise.sp
.end
