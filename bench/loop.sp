* loop gain of the buffer in unity gain driving the line
* ==============================================================================
* loop.sp  phase margin, loop broken at the inverting input
* ==============================================================================
.include bench/line.sp
.param vin=0.9

* supplies and bias
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u
RSH   ib    0     100meg
RSRC  ibias ib    10k

* amplifier with boost, routes and line
VIN   inp   0     {vin}
XBIAS ibias vbp vbpc vbnc vdd 0 tachy_bias
XBUF  inp inn out gate pub vbp db sw df vdd vddo 0 tachy_buffer
XBST  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost
XWIRE gate pub db sw df 0 tachy_wires
XLINE out far tachy_line

* detector outputs held at their idle levels
* The operating point search with the loop closed through LBRK can stop in a detector's
* tripped state. At the true idle point these sources carry no current, which the
* printed pin currents show, and the detectors have no small-signal gain there.
VPDB  db    0     {vdd}
VPSW  sw    0     0
VPDF  df    0     {vdd}

* loop break, closed at DC and open above 0.01 Hz
LBRK  out   inn   1g
CBRK  inn   src   1
VAC   src   0     dc 0 ac 1

.control
set wr_singlescale

* A failed measure keeps the previous level's value, so each one is cleared first. A level
* without values, or with a margin outside +-180 degrees as a loop of the wrong sign gives,
* withholds the worst of all three.
let worst = 360
let pin_worst = 0
let measured = 1
foreach level 0.2 0.9 1.6
  alterparam vin=$level
  reset
  op
  let pin_na = 1e9 * (abs(i(vpdb)) + abs(i(vpsw)) + abs(i(vpdf)))
  echo "pin_na_at_$level = $&pin_na"
  if pin_na > pin_worst
    let pin_worst = pin_na
  end
  ac dec 40 100 100meg
  let gain = -v(out)/v(inn)
  let phase = 180 + 180/pi*cph(gain)
  let ugf_hz = -1
  let pm = -1000
  meas ac ugf_hz when vdb(out)=0
  meas ac pm find phase when vdb(out)=0
  if (ugf_hz < 0) or (pm < -180) or (pm > 180)
    let measured = 0
  end
  let ugf_mhz = ugf_hz / 1e6
  if pm < worst
    let worst = pm
  end
  echo "pm_at_$level = $&pm"
  echo "ugf_mhz_at_$level = $&ugf_mhz"
end

* worst detector pin current over the three levels
echo "pin_na = $&pin_worst"
if measured > 0.5
  echo "pm_deg = $&worst"
end
.endc
.end
