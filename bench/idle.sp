* quiescent current of the channel at mid-scale
* ==============================================================================
* idle.sp  supply current at code 15, from a transient
* ==============================================================================
.include bench/rig.sp
.include bench/op_hold.sp

* supplies and reference
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u

* code 15 held
.include bench/idle_codes.sp

.control
save far vdd#branch vddo#branch
tran 20n 40u
let supply = -(i(vdd) + i(vddo))

* A failed measure keeps an earlier value, so each one is cleared first.
let iq = -1
let held = 100
meas tran iq avg supply from=30u to=40u
meas tran held find v(far) at=39.9u
let iq_ua = iq * 1e6

* current only of a channel that holds code 15's level within half an LSB
if abs(held - 0.2 - 0.0452 * 15) < 0.0226
  echo "iq_ua = $&iq_ua"
end
.endc
.end
