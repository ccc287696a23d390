* pull-up current held at both ends of the range
* ==============================================================================
* hold.sp  false-boost check, codes reached by full-scale steps
* ==============================================================================
.include bench/rig.sp
.include bench/op_hold.sp

* supplies and reference
VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u

.include bench/hold_codes.sp

.control
save far vddo#branch
* ngspice caps the step at the print step unless a maximum is given. The figures are
* currents at the end of each hold, which a 250 ns step leaves unchanged to the printed digit.
tran 10n 140u 0 250n
let pullup = -i(vddo)

* A failed measure keeps the value set before it, and a pull-up that draws nothing has no ratio.
let held_high = 0
let held_low = 0
let held_mid = 0
meas tran held_high find pullup at=49.9u
meas tran held_low  find pullup at=94.9u
meas tran held_mid  find pullup at=139.9u
if held_mid > 0
  let ratio_high = held_high / held_mid
  let ratio_low  = held_low / held_mid
  echo "ratio_low = $&ratio_low"
  echo "ratio_high = $&ratio_high"
end
.endc
.end
