* code sequence through the whole channel from power-up
* ==============================================================================
* sequence.sp  five line times through the latch after a supply ramp
* ==============================================================================
.include bench/rig.sp

* supplies and reference ramp up together in 5 us
VDD   vdd   0     pwl(0 0 5u {vdd})
VDDO  vddo  0     pwl(0 0 5u {vdd})
VDDL  vddl  0     pwl(0 0 5u {vddl})
IREF  ib    0     pwl(0 0 5u 1u)

* line latch on VDDL, its outputs on the level shifters
XLATCH clk rst_n sel load din0 din1 din2 din3 din4 d0 d1 d2 d3 d4 dn0 dn1 dn2 dn3 dn4
+      vddl 0 tachy_latch
.include bench/sequence_codes.sp

* input load of the other 479 channels on the used taps
CT0   t0    0     34p
CT15  t15   0     34p
CT16  t16   0     34p
CT31  t31   0     34p

.control
set filetype=binary
* ngspice caps the step at the print step unless a maximum is given. The figures are
* levels and currents at the end of each hold, which a 100 ns step leaves unchanged.
tran 10n 150u 0 100n
write sequence.raw

* each line: settled at 15 us, level at the end of the 30 us line
compose codes values 0 31 0 16 15
let lines = length(codes)
let missed = 0
let worst_settle = 0
let worst_level = 0
let line = 0
while line < lines
  let at_check = line * 30u + 15u
  let at_end = line * 30u + 29.9u

  * A failed measure leaves the previous line's value in place, so both values are cleared
  * first and a line without values counts as missed.
  let checked = 100
  let ended = 100
  meas tran checked find v(far) at=$&at_check
  meas tran ended find v(far) at=$&at_end
  let settle_err = abs(checked - ended)
  let level_err = abs(ended - (0.2 + 0.0452 * codes[line]))
  if settle_err > 0.02 or level_err > 0.0226
    let missed = missed + 1
  end
  if settle_err > worst_settle
    let worst_settle = settle_err
  end
  if level_err > worst_level
    let worst_level = level_err
  end
  let line = line + 1
end
let worst_settle_mv = worst_settle * 1000
let worst_level_mv = worst_level * 1000
echo "missed_steps = $&missed"
echo "worst_settle_mv = $&worst_settle_mv"
echo "worst_level_mv = $&worst_level_mv"
.endc
.end
