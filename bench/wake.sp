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
save far vdd vddo#branch v(xdut.sw)
* ngspice caps the step at the print step unless a maximum is given. The figures are
* currents at the end of each hold, which a 250 ns step leaves unchanged to the printed digit.
tran 10n 190u 0 250n
let pullup = -i(vddo)

* A failed measure keeps an earlier value, so each one is cleared first to a value that
* fails its guard.
* far end on codes 31, 0 and 31 and the switch closed where the pull-up is sampled
compose ends  values 99.9u 144.9u 189.9u
compose codes values 31 0 31
let settled = 1
let index = 0
while index < 3
  let at_end = ends[index]
  let held = 100
  let switch_state = 100
  let supply = 1
  meas tran held find v(far) at=$&at_end
  meas tran switch_state find v(xdut.sw) at=$&at_end
  meas tran supply find v(vdd) at=$&at_end
  if abs(held - 0.2 - 0.0452 * codes[index]) > 0.0226
    let settled = 0
  end
  if switch_state > 0.5 * supply
    let settled = 0
  end
  let index = index + 1
end

* pull-up after the wake against its value after a full-scale fall and rise
let woke = -1
let rearmed = -1
meas tran woke    find pullup at=99.9u
meas tran rearmed find pullup at=189.9u
if settled * (woke > 0) * (rearmed > 0) > 0.5
  let wake_ratio = woke / rearmed
  echo "wake_ratio = $&wake_ratio"
end
.endc
.end
