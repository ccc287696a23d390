* ==============================================================================
* sequence.sp  ideal stand-ins for the nodes that the sequence bench reads
* ==============================================================================
.param vdd=3.3 vddl=1.2

VDD   vdd   0     pwl(0 0 5u {vdd})

* far end, a source a line, each settling 2.5 us after the line starts
* Line 3 settles at 108 us, after its check at 105 us, and line 4 lands 30 mV over code 15.
VL0   q0    0     0.2
VL1   q1    q0    pwl(0 0 30.5u 0 32.5u 1.4012)
VL2   q2    q1    pwl(0 0 60.5u 0 62.5u -1.4012)
VL3   q3    q2    pwl(0 0 106u 0 108u 0.7232)
VL4   q4    q3    pwl(0 0 120.5u 0 122.5u -0.0452)
VOFF  far   q4    pwl(0 0 120.5u 0 122.5u 0.03)
