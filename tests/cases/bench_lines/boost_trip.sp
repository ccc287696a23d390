* ==============================================================================
* boost_trip.sp  ideal stand-ins for the nodes that the boost_trip bench reads
* ==============================================================================
.param vdd=3.3 direction=-1

VDD   vdd   0     {vdd}

* GATE from its 0.63 V idle level by 1 mV/us from 20 us
VIDLE nidle 0     0.63
BGATE gate  0     v = 0.63 + direction * 1k * max(time - 20u, 0)

* the switch gate through mid-supply 75 mV below idle, DF 40 mV above
BSW   sw    0     v = {vdd / 2} * (1 + tanh(2000 * (0.555 - v(gate))))
BDF   df    0     v = {vdd / 2} * (1 - tanh(2000 * (v(gate) - 0.67)))
