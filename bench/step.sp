* full-scale steps of the channel through the line
* ==============================================================================
* step.sp  settling of code 0 to 31 and back, far end
* ==============================================================================
.include bench/step_rig.sp

.control
save far out vdd v(xdut.gate) v(xdut.pub) v(xdut.vbp) v(xdut.xbst.det) v(xdut.sw) v(xdut.df) vddo#branch
set filetype=binary
tran 5n 95u
write step.raw far out
.endc

.include bench/step_rise.sp

* ------------------------------------------------------------------------------
* Fall, code 31 to 0 at 50 us
* ------------------------------------------------------------------------------
.control
* The fall's figures stand only where the levels at the end of both 45 us holds are within
* half an LSB of codes 31 and 0.
let low = 0
let fall_end = 0
let fall_90 = 0
let fall_10 = 0
let fall_low = 0
let gate_held = 0
let fall_trip = 0
let gate_trip = 0
meas tran low find v(far) at=94.9u
let fall_held = (abs(high - 1.6012) lt 0.0226) * (abs(low - 0.2) lt 0.0226)

* last exit from the 20 mV band
let fall_err = abs(v(far) - low) - 0.02
meas tran fall_end when fall_err=0 cross=last from=50u to=94.9u
let fall_us = (fall_end - 50u) * 1e6
let fall_held = fall_held * (fall_end gt 50u)

* slew rate, 90 to 10%
let fall_swing = high - low
let fall_90_level = low + 0.9 * fall_swing
let fall_10_level = low + 0.1 * fall_swing
meas tran fall_90 when v(far)=$&fall_90_level fall=1 from=50u
meas tran fall_10 when v(far)=$&fall_10_level fall=1 from=50u
let fall_slew = 0
if fall_10 > fall_90
  let fall_slew = 0.8 * fall_swing / (fall_10 - fall_90) / 1e6
end

* fall detector trips during the fall, counted only with DF idle at both ends
let in_fall = (time[1,points-1] gt 50u) * (time[1,points-1] lt 94.9u)
let fall_openings = mean(((tripped_now - tripped_before) gt 0.5) * in_fall) * (points - 1)
meas tran fall_low find fall_gate at=94.9u
let fall_idle_fall = (fall_high gt 0.5) * (fall_low gt 0.5)

* fall trip level, GATE above its level before the fall
meas tran gate_held find v(xdut.gate) at=49.9u
meas tran fall_trip when fall_gate=0.5 fall=1 from=50u
if fall_trip > 50u
  meas tran gate_trip find v(xdut.gate) at=fall_trip
end
let fall_trip_mv = (gate_trip - gate_held) * 1000

if fall_held > 0.5
  echo "fall_us = $&fall_us"
end
if fall_slew > 0
  echo "fall_slew = $&fall_slew"
end
if fall_idle_fall > 0.5
  echo "fall_openings = $&fall_openings"
end
if fall_trip > 50u
  echo "fall_trip_mv = $&fall_trip_mv"
end
.endc
.end
