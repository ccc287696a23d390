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
tran 10n 105u
meas tran low  find v(far) at=59.9u
meas tran high find v(far) at=104.9u
let wake_err = abs(v(far) - low) - 0.02
let rise_err = abs(v(far) - high) - 0.02
meas tran wake_end when wake_err=0 cross=last from=0 to=59.9u
meas tran rise_end when rise_err=0 cross=last from=60u to=104.9u
let wake_us = (wake_end - 25u) * 1e6
let rise_us = (rise_end - 60u) * 1e6

* a hot channel can settle on leakage before IBIAS is complete
if wake_us < 0
  let wake_us = 0
end
echo "wake_us = $&wake_us"
echo "rise_us = $&rise_us"
.endc
.end
