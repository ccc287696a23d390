* start-up with the bias current arriving after the supply
* ==============================================================================
* startup.sp  IBIAS 20 us after VDD, line at 0 V, code 0 then 31
* ==============================================================================
.include bench/rig.sp

* supply first, reference current from 20 us to 25 us
VDD   vdd   0     pwl(0 0 5u {vdd})
VDDO  vddo  0     pwl(0 0 5u {vdd})
IREF  ib    0     pwl(0 0 20u 0 25u 1u)

.include bench/startup_codes.sp

* input load of the other 479 channels on the used taps
CT0   t0    0     34p
CT31  t31   0     34p

.control
save far
* The step stays at the 10 ns print step, because the first rise's overshoot lies near the
* 20 mV band at ff_hot, where a 100 ns step damped it below the band and the rise read 2.69 us
* where it takes 3.56 us.
tran 10n 105u

* ideal levels of codes 0 and 31, 0.0452 V a code from REFL
let level_low  = 0.2
let level_high = 0.2 + 31 * 0.0452

* last exit from the 20 mV band around each level
let wake_err = abs(v(far) - level_low) - 0.02
let rise_err = abs(v(far) - level_high) - 0.02
* A failed measure keeps the value set before it, which no figure stands on.
let wake_end = 0
let rise_end = 0
let wake_held = 1
let rise_held = 1
meas tran wake_end when wake_err=0 cross=last from=0 to=59.9u
meas tran rise_end when rise_err=0 cross=last from=60u to=104.9u
let wake_us = (wake_end - 25u) * 1e6
let rise_us = (rise_end - 60u) * 1e6

* A far end that settles at a wrong level last crosses the band on its way out, so each time
* stands only where the far end is inside the band at the end of its hold. A hot channel can
* settle on leakage before IBIAS is complete, which prints as a negative wake time.
meas tran wake_held find wake_err at=59.9u
meas tran rise_held find rise_err at=104.9u
if wake_held < 0 and wake_end > 0
  echo "wake_us = $&wake_us"
end
if rise_held < 0 and rise_end > 60u
  echo "rise_us = $&rise_us"
end
.endc
.end
