* ==============================================================================
* step_rise.sp  measures of the full-scale rise, code 0 to 31 at 5 us
* ==============================================================================
.control
let pullup = -i(vddo)

* A failed measure keeps the value set before it, so each measure's result is set first to
* a value that no figure can stand on.
let start = 0
let high = 0
let rise_end = 0
let rise_10 = 0
let rise_90 = 0
let switch_start = 1
let switch_high = 1
let fall_start = 0
let fall_high = 0
let idle_pullup = 0
let held_pullup = 0
let trip = 0
let open = 0

* A far end that stepped the wrong way settles on its own levels as well, so the rise's
* figures stand only where the levels before the edge and at the end of its 45 us hold
* are within half an LSB of codes 0 and 31.
meas tran start find v(far) at=4.9u
meas tran high  find v(far) at=49.9u
let rise_held = (abs(start - 0.2) lt 0.0226) * (abs(high - 1.6012) lt 0.0226)

* last exit from the 20 mV band
let rise_err = abs(v(far) - high) - 0.02
meas tran rise_end when rise_err=0 cross=last from=5u to=49.9u
let rise_us = (rise_end - 5u) * 1e6
let rise_held = rise_held * (rise_end gt 5u)

* slew rate, 10 to 90%, and overshoot
let rise_swing = high - start
let rise_10_level = start + 0.1 * rise_swing
let rise_90_level = start + 0.9 * rise_swing
meas tran rise_10 when v(far)=$&rise_10_level rise=1 from=5u
meas tran rise_90 when v(far)=$&rise_90_level rise=1 from=5u
let rise_slew = 0
if rise_90 > rise_10
  let rise_slew = 0.8 * rise_swing / (rise_90 - rise_10) / 1e6
end
meas tran peak_far max v(far) from=5u to=49.9u
let overshoot_mv = (peak_far - high) * 1000

* switch openings during the rise
let switch_gate = v(xdut.sw) / v(vdd)
let points = length(time)
let open_now = switch_gate[1,points-1] gt 0.5
let open_before = switch_gate[0,points-2] gt 0.5
let in_rise = (time[1,points-1] gt 5u) * (time[1,points-1] lt 49.9u)
let boost_openings = mean(((open_now - open_before) gt 0.5) * in_rise) * (points - 1)

* A count of edges stands only where its detector is idle at both ends of the window.
meas tran switch_start find switch_gate at=4.9u
meas tran switch_high  find switch_gate at=49.9u
let switch_closed = (switch_start lt 0.5) * (switch_high lt 0.5)

* fall detector trips during the rise, DF low
let fall_gate = v(xdut.df) / v(vdd)
let tripped_now = fall_gate[1,points-1] lt 0.5
let tripped_before = fall_gate[0,points-2] lt 0.5
let fall_openings_rise = mean(((tripped_now - tripped_before) gt 0.5) * in_rise) * (points - 1)
meas tran fall_start find fall_gate at=4.9u
meas tran fall_high  find fall_gate at=49.9u
let fall_idle_rise = (fall_start gt 0.5) * (fall_high gt 0.5)

* trips of either detector before the first code edge, where the operating point's hold on DF
* has just been released
let in_start = time[1,points-1] lt 4.9u
let start_trips = mean(((tripped_now - tripped_before) gt 0.5) * in_start) * (points - 1)
let start_trips = start_trips + mean(((open_now - open_before) gt 0.5) * in_start) * (points - 1)

* A detector already tripped at the first time point shows no edge, so it counts as a trip.
let start_trips = start_trips + (fall_gate[0] lt 0.5) + (switch_gate[0] gt 0.5)

* boost and re-arm
meas tran idle_pullup find pullup at=4.9u
meas tran peak_pullup max pullup from=5u to=20u
meas tran held_pullup find pullup at=49.9u
let boost_ua = peak_pullup * 1e6
let rearm_ratio = 0
if idle_pullup > 0
  let rearm_ratio = held_pullup / idle_pullup
end

* switch delay, detector trip to switch gate at mid-supply
meas tran trip when v(xdut.xbst.det)=0.1 rise=1 from=5u
meas tran open when switch_gate=0.5 rise=1 from=5u
let switch_ns = (open - trip) * 1e9
let switch_timed = (trip gt 5u) * (open gt trip)

* figures whose levels and detector states stand
if rise_held > 0.5
  echo "rise_us = $&rise_us"
  echo "overshoot_mv = $&overshoot_mv"
end
if rise_slew > 0
  echo "rise_slew = $&rise_slew"
end
if switch_closed > 0.5
  echo "boost_openings = $&boost_openings"
end
if fall_idle_rise > 0.5
  echo "fall_openings_rise = $&fall_openings_rise"
end
echo "start_trips = $&start_trips"
echo "boost_ua = $&boost_ua"
if switch_timed > 0.5
  echo "switch_ns = $&switch_ns"
end
if idle_pullup > 0
  echo "rearm_ratio = $&rearm_ratio"
end
.endc
