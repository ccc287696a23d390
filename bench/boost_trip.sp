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

.control
save gate nidle vdd sw df
tran 20n 250u
let switch_gate = v(sw) / v(vdd)
meas tran open when switch_gate=0.5 rise=1 from=20u
meas tran level find v(nidle) at=$&open
meas tran drop find v(gate) at=$&open
let trip_mv = (level - drop) * 1000
echo "trip_mv = $&trip_mv"

alterparam direction=1
reset
tran 20n 150u
let fall_gate = v(df) / v(vdd)
meas tran enable when fall_gate=0.5 fall=1 from=20u
meas tran fall_level find v(nidle) at=$&enable
meas tran lift find v(gate) at=$&enable
let fall_trip_mv = (lift - fall_level) * 1000
echo "fall_trip_mv = $&fall_trip_mv"
.endc
.end
