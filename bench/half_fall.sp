* half-scale fall of the channel through the line
* ==============================================================================
* half_fall.sp  code 0 to 16 and back to 0, far end
* ==============================================================================
.include bench/rig.sp
.include bench/op_hold.sp

* supplies and reference
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u

.include bench/half_fall_codes.sp

* input load of the other 479 channels on the used taps
CT0   t0    0     34p
CT16  t16   0     34p

.control
save far vdd v(xdut.sw) v(xdut.df)
tran 5n 65u
let switch_gate = v(xdut.sw) / v(vdd)
let fall_gate = v(xdut.df) / v(vdd)

* A failed measure keeps an earlier value, so each one is cleared first to a value that
* fails its guard.
* held level and detector states at the end of each window
compose ends  values 4.9u 34.9u 64.9u
compose codes values 0 16 0
let levels_held = 1
let switch_idle = 1
let fall_idle = 1
let index = 0
while index < 3
  let at_end = ends[index]
  let held = 100
  let switch_state = 100
  let fall_state = -100
  meas tran held find v(far) at=$&at_end
  meas tran switch_state find switch_gate at=$&at_end
  meas tran fall_state find fall_gate at=$&at_end
  if abs(held - 0.2 - 0.0452 * codes[index]) > 0.0226
    let levels_held = 0
  end
  if switch_state > 0.5
    let switch_idle = 0
  end
  if fall_state < 0.5
    let fall_idle = 0
  end
  let index = index + 1
end

* half-scale fall, code 16 to 0 at 35 us, held 30 us
let fall_level = 100
let fall_dip = -100
let fall_end = 100
meas tran fall_level find v(far) at=64.9u
meas tran fall_dip   min v(far) from=35u to=64.9u
let fall_err = abs(v(far) - fall_level) - 0.02
meas tran fall_end when fall_err=0 cross=last from=35u to=64.9u
let half_fall_us = (fall_end - 35u) * 1e6
let undershoot_mv = (fall_level - fall_dip) * 1000

* detector edges during the rise and during the fall
let points = length(time)
let later = time[1,points-1]
let opened = ((switch_gate[1,points-1] gt 0.5) - (switch_gate[0,points-2] gt 0.5)) gt 0.5
let tripped = ((fall_gate[1,points-1] lt 0.5) - (fall_gate[0,points-2] lt 0.5)) gt 0.5
let openings_rise = mean(opened * (later gt 5u) * (later lt 34.9u)) * (points - 1)
let openings_fall = mean(opened * (later gt 35u) * (later lt 64.9u)) * (points - 1)
let fall_trips_rise = mean(tripped * (later gt 5u) * (later lt 34.9u)) * (points - 1)
let fall_trips_half = mean(tripped * (later gt 35u) * (later lt 64.9u)) * (points - 1)

echo "levels_held = $&levels_held"
echo "switch_idle = $&switch_idle"
echo "fall_idle = $&fall_idle"
if levels_held > 0.5
  echo "half_fall_us = $&half_fall_us"
  echo "undershoot_mv = $&undershoot_mv"
end
if levels_held * switch_idle > 0.5
  echo "openings_rise = $&openings_rise"
  echo "openings_fall = $&openings_fall"
end
if levels_held * fall_idle > 0.5
  echo "fall_trips_rise = $&fall_trips_rise"
  echo "fall_trips_half = $&fall_trips_half"
end
.endc
.end
