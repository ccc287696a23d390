* full-scale steps of the channel through the line
* ==============================================================================
* step.sp  settling of code 0 to 31 and back, far end
* ==============================================================================
.include bench/rig.sp
.include bench/op_hold.sp

* supplies and reference
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u

.include bench/step_codes.sp

* input load of the other 479 channels on the used taps
CT0   t0    0     34p
CT15  t15   0     34p
CT16  t16   0     34p
CT31  t31   0     34p

.control
save far out vdd v(xdut.gate) v(xdut.pub) v(xdut.vbp) v(xdut.xbst.det) v(xdut.sw) v(xdut.df) vddo#branch
set filetype=binary
tran 5n 95u
write step.raw far out
let pullup = -i(vddo)

* final levels at the end of each 45 us hold
meas tran high find v(far) at=49.9u
meas tran low  find v(far) at=94.9u

* A far end that stepped the wrong way settles on its own levels as well, so the settling
* figures stand only where both held levels are within half an LSB of codes 31 and 0.
let levels_held = (abs(high - 1.6012) lt 0.0226) * (abs(low - 0.2) lt 0.0226)

* last exit from the 20 mV band after each edge
let rise_err = abs(v(far) - high) - 0.02
let fall_err = abs(v(far) - low) - 0.02
meas tran rise_end when rise_err=0 cross=last from=5u to=49.9u
meas tran fall_end when fall_err=0 cross=last from=50u to=94.9u
let rise_us = (rise_end - 5u) * 1e6
let fall_us = (fall_end - 50u) * 1e6

* slew rates, 10 to 90%, and overshoot of the rise
let swing = high - low
let level_10 = low + 0.1 * swing
let level_90 = low + 0.9 * swing
meas tran rise_10 when v(far)=$&level_10 rise=1 from=5u
meas tran rise_90 when v(far)=$&level_90 rise=1 from=5u
meas tran fall_90 when v(far)=$&level_90 fall=1 from=50u
meas tran fall_10 when v(far)=$&level_10 fall=1 from=50u
let rise_slew = 0.8 * swing / (rise_90 - rise_10) / 1e6
let fall_slew = 0.8 * swing / (fall_10 - fall_90) / 1e6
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

* fall detector trips during the fall, DF low
let fall_gate = v(xdut.df) / v(vdd)
let tripped_now = fall_gate[1,points-1] lt 0.5
let tripped_before = fall_gate[0,points-2] lt 0.5
let in_fall = (time[1,points-1] gt 50u) * (time[1,points-1] lt 94.9u)
let fall_openings = mean(((tripped_now - tripped_before) gt 0.5) * in_fall) * (points - 1)
let fall_openings_rise = mean(((tripped_now - tripped_before) gt 0.5) * in_rise) * (points - 1)

* DF idle at the ends of both windows
meas tran fall_start find fall_gate at=4.9u
meas tran fall_high  find fall_gate at=49.9u
meas tran fall_low   find fall_gate at=94.9u
let fall_idle_rise = (fall_start gt 0.5) * (fall_high gt 0.5)
let fall_idle_fall = (fall_high gt 0.5) * (fall_low gt 0.5)

* trips of either detector before the first code edge, where the operating point's hold on DF
* has just been released
let in_start = time[1,points-1] lt 4.9u
let start_trips = mean(((tripped_now - tripped_before) gt 0.5) * in_start) * (points - 1)
let start_trips = start_trips + mean(((open_now - open_before) gt 0.5) * in_start) * (points - 1)

* A detector already tripped at the first time point shows no edge, so it counts as a trip.
let start_trips = start_trips + (fall_gate[0] lt 0.5) + (switch_gate[0] gt 0.5)

* fall trip level, GATE above its level before the fall
meas tran gate_held find v(xdut.gate) at=49.9u
meas tran fall_trip when fall_gate=0.5 fall=1 from=50u
meas tran gate_trip find v(xdut.gate) at=fall_trip
let fall_trip_mv = (gate_trip - gate_held) * 1000

* boost and re-arm
meas tran idle_pullup find pullup at=4.9u
meas tran peak_pullup max pullup from=5u to=20u
meas tran held_pullup find pullup at=49.9u
let boost_ua = peak_pullup * 1e6
let rearm_ratio = held_pullup / idle_pullup

* switch delay, detector trip to switch gate at mid-supply
meas tran trip when v(xdut.xbst.det)=0.1 rise=1 from=5u
meas tran open when switch_gate=0.5 rise=1 from=5u
let switch_ns = (open - trip) * 1e9

* figures whose levels and detector states stand
if levels_held > 0.5
  echo "rise_us = $&rise_us"
  echo "fall_us = $&fall_us"
  echo "rise_slew = $&rise_slew"
  echo "fall_slew = $&fall_slew"
  echo "overshoot_mv = $&overshoot_mv"
end
if switch_closed > 0.5
  echo "boost_openings = $&boost_openings"
end
if fall_idle_fall > 0.5
  echo "fall_openings = $&fall_openings"
end
if fall_idle_rise > 0.5
  echo "fall_openings_rise = $&fall_openings_rise"
end
echo "fall_trip_mv = $&fall_trip_mv"
echo "start_trips = $&start_trips"
echo "boost_ua = $&boost_ua"
echo "switch_ns = $&switch_ns"
echo "rearm_ratio = $&rearm_ratio"
.endc
.end
