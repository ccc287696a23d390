* loop gain of the buffer in unity gain driving the line, boost states forced
* ==============================================================================
* loop_tripped.sp  phase margin with the rise tripped or the slew tail on
* ==============================================================================
.include bench/line.sp
.param vin=0.9
.param sw_high=1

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

* forced boost state
* The sources overpower the boost's inverters. With the rise tripped, DB at VSS turns on
* the slew tail and the GATE floor, and SW at VDD opens the switch and bypasses the
* degeneration. With the fall tripped, DF at VSS turns on the slew tail alone.
VDB   db    0     {(1 - sw_high) * vdd}
VSW   sw    0     {sw_high * vdd}
VDF   df    0     {sw_high * vdd}

* PUB held at VBP at DC only, so that it floats on the coupling capacitor while the switch is open
LPUB  pub   vbp   1g

* loop break, closed at DC and open above 0.01 Hz
LBRK  out   inn   1g
CBRK  inn   src   1
VAC   src   0     dc 0 ac 1

.control
set wr_singlescale

* A failed measure keeps the previous level's value, so each one is cleared first. A level
* without values, or with a margin outside +-180 degrees as a loop of the wrong sign gives,
* withholds the worst of its state and of both.
let pm_rise_tripped = 360
let pm_tail_on = 360
let measured_rise_tripped = 1
let measured_tail_on = 1
foreach state 1 0
  alterparam sw_high=$state
  foreach level 0.2 0.9 1.6
    alterparam vin=$level
    reset
    ac dec 40 100 100meg
    let gain = -v(out)/v(inn)
    let phase = 180 + 180/pi*cph(gain)
    let ugf_hz = -1
    let pm = -1000
    meas ac ugf_hz when vdb(out)=0
    meas ac pm find phase when vdb(out)=0
    let missed = 0
    if (ugf_hz < 0) or (pm < -180) or (pm > 180)
      let missed = 1
    end
    let ugf_mhz = ugf_hz / 1e6
    if $state = 1
      if missed > 0.5
        let measured_rise_tripped = 0
      end
      if pm < pm_rise_tripped
        let pm_rise_tripped = pm
      end
      echo "pm_rise_tripped_at_$level = $&pm"
      echo "ugf_mhz_rise_tripped_at_$level = $&ugf_mhz"
    else
      if missed > 0.5
        let measured_tail_on = 0
      end
      if pm < pm_tail_on
        let pm_tail_on = pm
      end
      echo "pm_tail_on_at_$level = $&pm"
      echo "ugf_mhz_tail_on_at_$level = $&ugf_mhz"
    end
  end
end

* worst of both states
let worst = pm_rise_tripped
if pm_tail_on < worst
  let worst = pm_tail_on
end
if measured_rise_tripped > 0.5
  echo "pm_rise_tripped = $&pm_rise_tripped"
end
if measured_tail_on > 0.5
  echo "pm_tail_on = $&pm_tail_on"
end
if measured_rise_tripped * measured_tail_on > 0.5
  echo "pm_deg = $&worst"
end
.endc
.end
