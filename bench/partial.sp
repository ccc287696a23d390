* half-scale and small rising steps of the channel through the line
* ==============================================================================
* partial.sp  boost release on half-scale and small steps, far end
* ==============================================================================
.include bench/rig.sp
.include bench/op_hold.sp

* supplies and reference
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u

.include bench/partial_codes.sp

* input load of the other 479 channels on the used taps
CT0   t0    0     34p
CT15  t15   0     34p
CT16  t16   0     34p
CT17  t17   0     34p
CT19  t19   0     34p
CT23  t23   0     34p
CT31  t31   0     34p

.control
save far out vdd v(xdut.gate) v(xdut.pub) v(xdut.sw) v(xdut.df) vddo#branch
set filetype=binary
tran 5n 125u
write partial.raw far out v(xdut.gate) v(xdut.pub) v(xdut.sw) v(xdut.df) vddo#branch
let switch_gate = v(xdut.sw) / v(vdd)
let fall_gate = v(xdut.df) / v(vdd)

* A failed measure keeps an earlier value, so each one is cleared first to a value that
* fails its guard.
* held level and detector states at the end of each window
compose ends  values 4.9u 34.9u 49.9u 64.9u 79.9u 94.9u 109.9u 124.9u
compose codes values 0 16 17 19 23 19 17 16
let levels_held = 1
let switch_idle = 1
let fall_idle = 1
let index = 0
while index < 8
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

* half-scale rise, code 0 to 16 at 5 us, held 30 us
let half_level = 100
let half_peak = 100
let half_end = 100
meas tran half_level find v(far) at=34.9u
meas tran half_peak  max v(far) from=5u to=34.9u
let half_err = abs(v(far) - half_level) - 0.02
meas tran half_end when half_err=0 cross=last from=5u to=34.9u
let half_rise_us = (half_end - 5u) * 1e6
let overshoot_mv = (half_peak - half_level) * 1000

* small rising steps, each held 15 us
let level_1lsb = 100
let level_2lsb = 100
let level_4lsb = 100
let peak_1lsb = 100
let peak_2lsb = 100
let peak_4lsb = 100
meas tran level_1lsb find v(far) at=49.9u
meas tran level_2lsb find v(far) at=64.9u
meas tran level_4lsb find v(far) at=79.9u
meas tran peak_1lsb  max v(far) from=35u to=49.9u
meas tran peak_2lsb  max v(far) from=50u to=64.9u
meas tran peak_4lsb  max v(far) from=65u to=79.9u
let overshoot_1lsb_mv = (peak_1lsb - level_1lsb) * 1000
let overshoot_2lsb_mv = (peak_2lsb - level_2lsb) * 1000
let overshoot_4lsb_mv = (peak_4lsb - level_4lsb) * 1000

* switch openings in each window
let points = length(time)
let later = time[1,points-1]
let opened = ((switch_gate[1,points-1] gt 0.5) - (switch_gate[0,points-2] gt 0.5)) gt 0.5
let openings_half = mean(opened * (later gt 5u) * (later lt 34.9u)) * (points - 1)
let openings_1lsb = mean(opened * (later gt 35u) * (later lt 49.9u)) * (points - 1)
let openings_2lsb = mean(opened * (later gt 50u) * (later lt 64.9u)) * (points - 1)
let openings_4lsb = mean(opened * (later gt 65u) * (later lt 79.9u)) * (points - 1)
let openings_fall = mean(opened * (later gt 80u)) * (points - 1)
let larger = (openings_1lsb + openings_2lsb + abs(openings_1lsb - openings_2lsb)) / 2
let small_openings_max = (larger + openings_4lsb + abs(larger - openings_4lsb)) / 2

* fall detector trips in each window
let tripped = ((fall_gate[1,points-1] lt 0.5) - (fall_gate[0,points-2] lt 0.5)) gt 0.5
let fall_trips_rise = mean(tripped * (later gt 5u) * (later lt 79.9u)) * (points - 1)
let fall_trips_4lsb = mean(tripped * (later gt 80u) * (later lt 94.9u)) * (points - 1)
let fall_trips_2lsb = mean(tripped * (later gt 95u) * (later lt 109.9u)) * (points - 1)
let fall_trips_1lsb = mean(tripped * (later gt 110u) * (later lt 124.9u)) * (points - 1)
let larger = (fall_trips_1lsb + fall_trips_2lsb + abs(fall_trips_1lsb - fall_trips_2lsb)) / 2
let small_fall_trips_max = (larger + fall_trips_4lsb + abs(larger - fall_trips_4lsb)) / 2

* A detector counts only where it is idle at every window's end and trips where every
* corner trips it: the switch on the half-scale rise, DF on the 4-LSB fall.
let switch_alive = switch_idle * (openings_half gt 0.5)
let fall_alive = fall_idle * (fall_trips_4lsb gt 0.5)

echo "levels_held = $&levels_held"
echo "switch_idle = $&switch_idle"
echo "fall_idle = $&fall_idle"
if levels_held > 0.5
  echo "overshoot_mv = $&overshoot_mv"
  echo "half_rise_us = $&half_rise_us"
  echo "overshoot_1lsb_mv = $&overshoot_1lsb_mv"
  echo "overshoot_2lsb_mv = $&overshoot_2lsb_mv"
  echo "overshoot_4lsb_mv = $&overshoot_4lsb_mv"
end
if levels_held * switch_alive > 0.5
  echo "openings_half = $&openings_half"
  echo "openings_1lsb = $&openings_1lsb"
  echo "openings_2lsb = $&openings_2lsb"
  echo "openings_4lsb = $&openings_4lsb"
  echo "openings_fall = $&openings_fall"
  echo "small_openings_max = $&small_openings_max"
end
if levels_held * fall_alive > 0.5
  echo "fall_trips_rise = $&fall_trips_rise"
  echo "fall_trips_4lsb = $&fall_trips_4lsb"
  echo "fall_trips_2lsb = $&fall_trips_2lsb"
  echo "fall_trips_1lsb = $&fall_trips_1lsb"
  echo "small_fall_trips_max = $&small_fall_trips_max"
end
.endc
.end
