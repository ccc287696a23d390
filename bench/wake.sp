* wake from an open bias pin with the top code held
* ==============================================================================
* wake.sp  IBIAS pin open until 50 us, code 31 from power-up
* ==============================================================================

* open pin, leakage only, until the column's reference starts
RSH   ib    0     10g
CSH   ib    0     2p
RSRC  ibias ib    10k
.include bench/rig_core.sp

* supply first, reference current from 50 us to 55 us
VDD   vdd   0     pwl(0 0 5u {vdd})
VDDO  vddo  0     pwl(0 0 5u {vdd})
IREF  ib    0     pwl(0 0 50u 0 55u 1u)

.include bench/wake_codes.sp

* input load of the other 479 channels on the used taps
CT0   t0    0     34p
CT31  t31   0     34p

.control
save far vddo#branch v(xdut.sw)
* ngspice caps the step at the print step unless a maximum is given. The figures are
* levels and currents at the end of each hold, which a 100 ns step leaves unchanged.
tran 10n 190u 0 100n
let pullup = -i(vddo)

* pull-up after the wake against its value after a full-scale fall and rise
meas tran woke    find pullup at=99.9u
meas tran rearmed find pullup at=189.9u
let wake_ratio = woke / rearmed
echo "wake_ratio = $&wake_ratio"
.endc
.end
