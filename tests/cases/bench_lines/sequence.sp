* ==============================================================================
* sequence.sp  ideal stand-ins for the nodes that the sequence bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

VDD   vdd   0     pwl(0 0 5u {vdd})

* far end, a source a line, each settling 2.5 us after the line starts
* Line 4 settles at 138 us, after its check at 135 us, and line 6 lands 30 mV over code 15.
VL0   q0    0     0.2
VL1   q1    q0    pwl(0 0 30.5u 0 32.5u 1.4012)
VL2   q2    q1    pwl(0 0 60.5u 0 62.5u -1.4012)
VL3   q3    q2    pwl(0 0 90.5u 0 92.5u 0.0452)
VL4   q4    q3    pwl(0 0 136u 0 138u -0.0452)
VL5   q5    q4    pwl(0 0 150.5u 0 152.5u 0.7232)
VL6   q6    q5    pwl(0 0 180.5u 0 182.5u -0.0452)
VOFF  far   q6    pwl(0 0 180.5u 0 182.5u 0.03)
