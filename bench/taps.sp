* every code held through the string, the level shifters and the tree
* ==============================================================================
* taps.sp  tree output of each code at its own operating point
* ==============================================================================
.include bench/tap_rig.sp

* code bits from the code voltage, through 1 kOhm
* The 0.01 keeps floor() clear of the solver's rounding of the code voltage.
VCODE code  0     0
BC0   cs0   0     V = {vddl} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01))
BCN0  csn0  0     V = {vddl} * (1 - floor(v(code) / 1 + 0.01) + 2 * floor(v(code) / 2 + 0.01))
BC1   cs1   0     V = {vddl} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
BCN1  csn1  0     V = {vddl} * (1 - floor(v(code) / 2 + 0.01) + 2 * floor(v(code) / 4 + 0.01))
BC2   cs2   0     V = {vddl} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
BCN2  csn2  0     V = {vddl} * (1 - floor(v(code) / 4 + 0.01) + 2 * floor(v(code) / 8 + 0.01))
BC3   cs3   0     V = {vddl} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
BCN3  csn3  0     V = {vddl} * (1 - floor(v(code) / 8 + 0.01) + 2 * floor(v(code) / 16 + 0.01))
BC4   cs4   0     V = {vddl} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
BCN4  csn4  0     V = {vddl} * (1 - floor(v(code) / 16 + 0.01) + 2 * floor(v(code) / 32 + 0.01))
RD0   cs0   d0    1k
RDN0  csn0  dn0   1k
RD1   cs1   d1    1k
RDN1  csn1  dn1   1k
RD2   cs2   d2    1k
RDN2  csn2  dn2   1k
RD3   cs3   d3    1k
RDN3  csn3  dn3   1k
RD4   cs4   d4    1k
RDN4  csn4  dn4   1k

.control
save v(vdd) v(vin) v(s0) v(s1) v(s2) v(s3) v(s4) v(sn0) v(sn1) v(sn2) v(sn3) v(sn4)
dc vcode 0 31 1

let lsb = (1.6012 - 0.2) / 31
let wrong = 0
let worst = 0
let stuck = 0
let points = length(v(vin))
let code = 0
while code < 32
  * Each level starts where it reads as wrong, so a point that is not there counts.
  let level = 100
  let rail = 0
  if code < points
    let level = v(vin)[code]
    let rail = v(vdd)[code]
  end
  let error = abs(level - 0.2 - code * lsb)
  if error > worst
    let worst = error
  end

  * shifters off the rails that D asks for, S at VDD for D high
  * A CMOS output that drives only gates rests within millivolts of its rail, so 0.1 V off
  * is a shifter in the wrong or an undecided state.
  let bad = 0
  let rest = code
  let bit = 0
  while bit < 5
    let high = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let true_level = -10
    let complement_level = -10
    if code < points
      let true_level = v(s$&bit)[code]
      let complement_level = v(sn$&bit)[code]
    end
    let true_off = abs(true_level - high * rail)
    let complement_off = abs(complement_level - (1 - high) * rail)
    if true_off > 0.1 or complement_off > 0.1
      let bad = bad + 1
    end
    let bit = bit + 1
  end
  let stuck = stuck + bad

  if error > lsb / 2 or bad > 0
    let wrong = wrong + 1
  end
  let code = code + 1
end

let worst_mv = worst * 1000
echo "wrong_codes = $&wrong"
echo "worst_vin_mv = $&worst_mv"
echo "wrong_shifters = $&stuck"
.endc
.end
