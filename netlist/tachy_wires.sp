* ==============================================================================
* tachy_wires.sp  estimated routes between the drawn buffer and boost
* ==============================================================================
.subckt tachy_wires GATE PUB DB SW DF VSS

* 0.08 fF/um of metal 1 and 2, boost placed 10 um right of the buffer
* Each length runs between the two cells' pin labels, so the wiring inside each cell,
* which its extraction holds, is not counted twice.
CWG   GATE  VSS   9.6f                                      $ 120 um, second-stage gates to the detector
CWP   PUB   VSS   9.6f                                      $ 120 um, pull-up gate to the switch and coupling capacitor
CWD   DB    VSS   12f                                       $ 150 um, to BOOSTN at the top of the buffer
CWS   SW    VSS   12.4f                                     $ 155 um, to BOOST at the bottom left of the buffer
CWF   DF    VSS   12f                                       $ 150 um, to FALLN beside BOOSTN
.ends tachy_wires
