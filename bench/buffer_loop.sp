* loop gain of the drawn buffer alone in unity gain driving the line
* ==============================================================================
* buffer_loop.sp  phase margin of tachy_buffer on a bench-side bias
* ==============================================================================
.include bench/line.sp
.param vin=0.9

* supplies
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}

* reference unit as a diode, 1 uA through the pin resistance, and the bias block's decoupling
XMR   vbp   vbp   vdd   vdd  sg13_hv_pmos w=4u l=0.5u ng=1
CBP   vdd   vbp   1.35p
RSRC  vbp   ib    10k
IREF  ib    0     1u
RSH   ib    0     100meg

* buffer with the pull-up gate on VBP, input through the tree's on resistance
* BOOSTN and FALLN on VDD and BOOST on VSS keep the slew tail off and the degeneration in place,
* as in the channel while the boost is idle.
VIN   vsrc  0     {vin}
RTREE vsrc  inp   15k
XBUF  inp inn out gate vbp vbp vdd 0 vdd vdd vddo 0 tachy_buffer
XLINE out far tachy_line

* loop break, closed at DC and open above 0.01 Hz
LBRK  out   inn   1g
CBRK  inn   src   1
VAC   src   0     dc 0 ac 1

.control

* A failed measure keeps the previous level's value, so each one is cleared first. A level
* without values, or with a margin outside +-180 degrees as a loop of the wrong sign gives,
* withholds the worst of all three.
let worst = 360
let measured = 1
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
  if (ugf_hz < 0) or (pm < -180) or (pm > 180)
    let measured = 0
  end
  if pm < worst
    let worst = pm
  end
  echo "pm_at_$level = $&pm"
end
if measured > 0.5
  echo "pm_deg = $&worst"
end
.endc
.end
