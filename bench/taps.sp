* every code held through the string, the level shifters and the tree
* ==============================================================================
* taps.sp  tree output of each code at its own operating point
* ==============================================================================
.include bench/rig.sp

VDD   vdd   0     {vdd}
VDDO  vddo  0     {vdd}
IREF  ib    0     1u

.include bench/op_hold.sp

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
save v(vdd) v(xdut.vin) v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4)
+    v(xdut.sn0) v(xdut.sn1) v(xdut.sn2) v(xdut.sn3) v(xdut.sn4)
option noinit

let lsb = (1.6012 - 0.2) / 31
let wrong = 0
let worst = 0
let stuck = 0
let code = 0
while code < 32
  * Each point is the start of a transient of 1 ns, because only a transient's operating
  * point keeps the initial conditions of bench/op_hold.sp through its search. Node sets
  * are dropped by gmin stepping, and with them a DC sweep's points fell back on the
  * transient fallback at ff_hot and needed a new search at 23 of 31 codes at sf_cold.
  alter vcode dc = $&code
  tran 1n 1n

  * Each level starts where it reads as wrong, so a point that is not there counts.
  let level = 100
  let level = v(xdut.vin)[0]
  let rail = 0
  let rail = v(vdd)[0]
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
    let true_level = v(xdut.s$&bit)[0]
    let complement_level = -10
    let complement_level = v(xdut.sn$&bit)[0]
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
