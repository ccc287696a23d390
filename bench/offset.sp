* unity-gain offset of the buffer at mid-scale
* ==============================================================================
* offset.sp  buffer offset at a 0.9 V input
* ==============================================================================
.include bench/line.sp

* supplies and bias
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u
RSH   ib    0     100meg
RSRC  ibias ib    10k

* buffer in unity gain, input through the tree's on resistance, with the boost, routes and line
VIN   vsrc  0     0.9
RTREE vsrc  inp   15k
XBIAS ibias vbp vbpc vbnc vdd 0 tachy_bias
XBUF  inp out out gate pub vbp db sw df vdd vddo 0 tachy_buffer
XBST  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost
XWIRE gate pub db sw df 0 tachy_wires
XLINE out far tachy_line

* detector outputs held at their idle levels for the operating point only
* DB and SW close a loop through GATE and the pull-up, and DF one through the slew tail and
* GATE, in which the operating point search can stop tripped. In an op, ngspice applies a
* .nodeset, and likewise an .ic, to its first pass only and then lets go, so some samples still
* failed on every homotopy. The offset is therefore taken from a short transient, whose
* operating point holds these nodes and which releases them at the first time step.
.ic v(db)={vdd} v(sw)=0 v(df)={vdd}

.control
save far vsrc vdd db sw df
tran 100n 10u

* A failed measure keeps an earlier value, so each one is cleared first to a value that
* fails its guard.
let offset = (v(far) - v(vsrc)) * 1000
let offset_half = 1000
let offset_end = -1000
let db_state = -1
let sw_state = 100
let df_state = -1
let supply = 1
meas tran offset_half find offset at=5u
meas tran offset_end find offset at=10u
meas tran db_state find v(db) at=10u
meas tran sw_state find v(sw) at=10u
meas tran df_state find v(df) at=10u
meas tran supply find v(vdd) at=10u
let db_of_vdd = db_state / supply
let sw_of_vdd = sw_state / supply
let df_of_vdd = df_state / supply
echo "db_of_vdd = $&db_of_vdd"
echo "sw_of_vdd = $&sw_of_vdd"
echo "df_of_vdd = $&df_of_vdd"

* Offset only with both detectors idle, the far end within half an LSB of the input, and no
* drift over the last 5 us, so that a line that does not follow prints nothing rather than a
* constant with no spread.
let idle = (db_of_vdd gt 0.5) * (sw_of_vdd lt 0.5) * (df_of_vdd gt 0.5)
let settled = (abs(offset_end) lt 22.6) * (abs(offset_end - offset_half) lt 0.01)
if idle * settled > 0.5
  let offset_mv = offset_end
  echo "offset_mv = $&offset_mv"
end
.endc
.end
