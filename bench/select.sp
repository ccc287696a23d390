* every code through the level shifters and the tree
* ==============================================================================
* select.sp  codes 0 to 31 and back to 0, tree output against the ideal level
* ==============================================================================
.include bench/tap_rig.sp
.include bench/select_codes.sp

.control
save v(vin)
* The tree output settles within 0.3 us of each code edge, and each figure is a level 0.9 us
* after one, so the step may grow to 100 ns between the edges.
tran 10n 33u 0 100n

* level 0.9 us after each code edge, code 0 again at the end
let lsb = (1.6012 - 0.2) / 31
let wrong = 0
let worst = 0
let step = 0
while step < 33
  let code = step
  if step = 32
    let code = 0
  end
  let at_time = (step + 0.9) * 1e-6
  let level = 100
  meas tran level find v(vin) at=$&at_time
  let error = abs(level - 0.2 - code * lsb)
  if error > lsb / 2
    let wrong = wrong + 1
  end
  if error > worst
    let worst = error
  end
  let step = step + 1
end
let worst_mv = worst * 1000
echo "wrong_codes = $&wrong"
echo "worst_vin_mv = $&worst_mv"
.endc
.end
