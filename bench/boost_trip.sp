* trip points of the drawn boost's detectors as GATE moves slowly from idle
* ==============================================================================
* boost_trip.sp  detector trips below and above the idle GATE
* ==============================================================================

* supplies
VDD   vdd   0     {vdd}

* reference unit as a diode with VBPC 0.3 V below it, 1 uA through the pin resistance
XMR   vbp   vbp   vdd   vdd  sg13_hv_pmos w=4u l=0.5u ng=1
CBP   vdd   vbp   1.35p
RC    vbp   vbpc  300k
RSRC  vbpc  ib    10k
IREF  ib    0     1u

* NMOS cascode bias, 0.5 uA into a long diode
IBN   vdd   nbn   0.5u
RBN   nbn   vbnc  10k
XMBN  vbnc  vbnc  0     0    sg13_hv_nmos w=1.2u l=10u ng=4

* idle level of GATE, a replica of the pull-up and the second stage
XMUR  nidle vbp   vdd   vdd  sg13_hv_pmos w=24u l=0.5u ng=6
XM2R  nidle nidle 0     0    sg13_hv_nmos w=48u l=2u ng=6

* GATE from idle down, then up, by 1 mV/us, through a first-stage output resistance
.param direction=-1
BRAMP gsrc  0     v = v(nidle) + direction * 1k * max(time - 20u, 0)
RGATE gsrc  gate  1meg

* second stage and pull-up as the load of GATE and PUB
XM2   out   gate  0     0    sg13_hv_nmos w=48u l=2u ng=6
XMU   out   pub   vdd   vdd  sg13_hv_pmos w=24u l=0.5u ng=6
VOUT  out   0     0.9

* gates that DB, DF and SW drive in the channel, the slew-tail enables and the two bypass switches
XLTE  vdd   db    vdd   vdd  sg13_hv_pmos w=4u l=0.45u ng=1
XLTF  vdd   df    vdd   vdd  sg13_hv_pmos w=4u l=0.45u ng=1
XLBA  0     sw    0     0    sg13_hv_nmos w=2u l=0.45u ng=1
XLBB  0     sw    0     0    sg13_hv_nmos w=2u l=0.45u ng=1

XDUT  gate pub vbp vbpc vbnc db sw df vdd 0 tachy_boost

* detector outputs held at their idle levels for the operating point only
* DB, SW and DF each close a loop through GATE and PUB, in which the operating point search
* can stop in a tripped state, and the inner nodes of the bleed stack have no DC path while
* its bottom switch is off. ngspice releases an initial condition at the first time step.
.ic v(db)={vdd} v(sw)=0 v(df)={vdd}

.control
save gate nidle vdd sw df
let half_supply = @vdd[dc] / 2

* GATE falling, ended where the switch gate passes mid-supply
* A trip that never comes runs the transient to its end and leaves the clearing value, so
* no figure is printed. The levels are found at the crossing itself, because its time as
* printed text can round past the last point simulated.
stop when v(sw) > $&half_supply
tran 20n 250u
let switch_gate = v(sw) / v(vdd)
let open = -1
meas tran open when switch_gate=0.5 rise=1 from=20u
if open > 0
  meas tran level find v(nidle) when switch_gate=0.5 rise=1 from=20u
  meas tran drop find v(gate) when switch_gate=0.5 rise=1 from=20u
  let trip_mv = (level - drop) * 1000
  echo "trip_mv = $&trip_mv"
end

* GATE rising, ended where DF passes mid-supply
delete all
alterparam direction=1
reset
stop when v(df) < $&half_supply
tran 20n 150u
let fall_gate = v(df) / v(vdd)
let enable = -1
meas tran enable when fall_gate=0.5 fall=1 from=20u
if enable > 0
  meas tran fall_level find v(nidle) when fall_gate=0.5 fall=1 from=20u
  meas tran lift find v(gate) when fall_gate=0.5 fall=1 from=20u
  let fall_trip_mv = (lift - fall_level) * 1000
  echo "fall_trip_mv = $&fall_trip_mv"
end
.endc
.end
