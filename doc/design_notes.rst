==========================
tachy-column design notes
==========================

Each failure met in the design is kept here with its cause and fix. A note is also the record of an
attempt at a missed limit.

1 GATE floor during the boost
============================

An early scratch run of bias, buffer and boost at tt had GATE stop near 0.41 V during upward slew,
and this note first put that floor down to the load's 100 kOhm degeneration. The first cut's step
bench with a copy whose detector is held off (make boost-off) shows otherwise: GATE then falls to
0.065 V at tt, so the degeneration alone does not hold it up. With the boost, GATE stopped near
0.47 V because the loop lifted it. The first stage could take only I_tail/Cc of displacement current
from GATE, and once the boosted pull-up drove the line faster than that, the current through Cc
pushed GATE back up to the trip point (note 6). The degeneration does limit the mirror once the
slewing tail grows, which is why the bypass of note 6 exists.

2 Detector switch is slow
=========================

The step bench at tt gives 107 ns from the detector's trip to the switch opening, against a design
target of 20 ns. The starved current charges the detector output through the first inverter's
threshold. The pull-up still re-arms at every corner (rearm_ratio 0.91 to 0.93). With the starved
source at 0.5 uA (note 6) the delay is 97 to 179 ns on the extracted core over the five corners
(step bench, no mismatch). It gates no row and stays open. The hysteresis tried in note 7 acted only
after the first inverter had switched, so it did not shorten this delay.

3 Select edges kick nodes below VSS
===================================

The sequence bench at tt first gave stress_v of 3.83 V at 3.3 V. The level shifter's falling input
pulled its released output to -0.52 V through the pull-down's gate-drain capacitance, on the root
select lines, which carry the least capacitance. Gate capacitors from the complementary input now
cancel that kick. The tree's inner nodes still went to -0.39 V at tt and -0.46 V at ff_hot (N4_0 on
the step from code 16 to 15), because the shifter's outputs fell in under 1 ns but rose in 3 to 14 ns.
The tree broke a path before it made the next, and the falling select lines kicked the released node.

Plain output inverters were tried first. They left the edges 2 ns apart, the other way round, and gave
0.12 V of excess at tt. Each output now comes through a chain on VDD. The fast fall of a core node
passes through a starved PMOS into a 3.5u/2u gate capacitor that copies the slow rise of the other
core node, so S and SN switch within 0.4 to 0.6 ns of each other at every corner, and the tree makes
its next path before it breaks the last. A lead below about 0.2 ns let the break come first at
ff_hot and took N4_0 to -0.42 V. In the full sign-off run (sequence bench, schematic) stress_excess_v
is now 0.047 V at tt and 0.054 V at ff_hot, set by S0 rising above VDD while SN0 leads. The code inputs still
dip about 50 mV below VSS through the compensation capacitors.

4 Pull-up stranded when IBIAS comes late
========================================

The startup bench applies VDD first and IBIAS 20 us later, with the line at 0 V and code 0. At tt the
far end reached code 0's level only after 23 us, and the next full-scale rise ended at 0.54 V. With
no bias, GATE sits near 0.12 V, both detector branches run on leakage and the starved branch wins, so
the switch opens about 7 us after VDD. PUB keeps the unbiased VBP of 2.88 V while IBIAS later takes
VBP to 2.64 V, so the pull-up stays nearly off and holds GATE below the trip level for good. At
ff_hot and fs_hot, leakage runs the channel before IBIAS and it settles by 24 us.

Fix: a 20 nA bleed from PUB, six sg13_hv_nmos of 0.3 um by 10 um in series biased from VBNC at 1/25
of the bias diode, with a minimum NMOS on SW at the bottom so that it conducts only while the switch
is open and draws nothing at idle. The startup bench (schematic) now gives wake_us 2.5 and rise_us
6.0 at tt, 3.1 and 6.4 at ss_cold and 4.2 and 8.6 at sf_cold. The bench counts a far end that settled
before IBIAS was complete as a wake time of 0 (ff_hot gives 0 and 5.6 us). The bleed also deepens
the boost. The step bench rises in 6.0 us at tt (was 7.0 us, boost_ua 21.2) and in 8.7 us at sf_cold
(was 10.0 us) in the full sign-off run, with iq_ua 9.91, the hold ratios and the phase margin at tt unchanged.

A first bleed without the SW device drew its 20 nA from VBP through the closed switch, which raised
iq_ua to 10.14. A slow path from PUB to VBP of 100 MOhm, tried as an ideal resistor since rppd cannot
reach it in sane area, woke in 15.1 us at sf_cold and weakened the boost.

The bleed was removed later, because its switched stack stopped ngspice at the detector's edges
(note 8). Without it, the startup bench (schematic) wakes in 0 to 0.12 us and rises in 3.4 to 4.4 us
at all five corners, and the switch stays closed until IBIAS arrives. The starved source is now two
reference units in series instead of four, so its leakage against the detector copy's has changed,
and in these runs the detector no longer trips without bias. That is a property of leakage, not a
mechanism, so the unbiased trip stays open in the design review (D-items) with its covering run.

5 Timestep failures
===================

With the bleed and the estimated wire loads in place, runs began to stop with "timestep too small"
at the IBIAS source node: the sequence bench at tt 0.6 us after the code edge at 30 us, the startup
bench at tt and two mismatch samples of the step bench at sf_cold. Removing any one of several small
capacitors let a run finish, so the failure is numerical, and it comes where the detector output
crosses the inverter threshold on sub-microamp currents. A shunt of 1 TOhm on every node (ngspice
option rshunt) cured the sequence at tt but broke the sequence at sf_cold and a step sample. The
current tolerance is now 1e-14 A (option abstol), far below the 20 nA bleed and the 250 nA starved
source. The three runs that had failed then finished, and rise_us of the failing step sample moved
by less than 0.01%.

That did not cure the failure, it moved it (note 8). The hold bench still stopped at fs and 105 C
with VDD at 3.0 V, and every option tried later (abstol 1e-12, gmin 1e-15, pivrel 0.1, itl4 100,
method trap) only moved the failing time point. The name of the node is no clue: ib is the first
node of the deck, and at a 1e-20 s step every node fails the convergence test. The bench's 2 pF on
ib is the column's bias line and stays.

6 The boost cycles, and the first stage slews slowly
====================================================

In the first cut the detector switch opened three times during the full-scale rise at tt and four
times at ss_cold (step bench, schematic). Each time GATE recovered by about 30 mV the switch closed,
PUB snapped back to VBP and the pull-up fell from 21 uA to 7 uA. Both edges ran at the first
stage's own slew limit. The cause is the tail: XMT (32 um by 2 um) carries 1.0 uA at tt and 0.7 uA
at sf_cold, not the planned 2 uA, because its 2 um length gives a higher threshold than the 0.5 um
reference unit (operating point with the load resistors' drops, schematic). Once the boosted
pull-up drove the line faster than I_tail/Cc allows, the current through Cc lifted GATE back over
the trip point.

The fix, reached in the attempts below, is a slew tail and a degeneration bypass, both switched by
the detector. While the detector is tripped, XMTX (two reference units, 2 uA) joins the tail through
XMTE, whose gate is the first inverter's output DB, and XMBA and XMBB short the load's degeneration
resistors, whose 100 kOhm would otherwise stop the mirror from sinking the larger current from a
low GATE. Both are off at idle, so the quiescent current, the offset and the phase margin keep
their values. The starved source is halved from four reference units in series to two (1/4 of the
copy's share), so the detector trips about 75 mV below idle instead of about 100 mV (62 to 92 mV
over the corners on the drawn boost, boost bench), which shortens the boost's onset.

The attempts are listed in the following table. Rise times come from the step bench on the
schematic without mismatch. The first three carry the estimated wire loads of buffer and boost, the
last two do not (those blocks are drawn and their wire loads were taken out of the netlists).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Result
     - Outcome
   * - 1: slew tail of 4 uA, hysteresis of 0.5 uA on the starved branch, bleed kept. The
       degeneration bypass was meant to be in this netlist and was not.
     - 3.26 us at tt, one opening, far-end overshoot 58 mV, peak pull-up 50 uA
     - Tail halved to cut the overshoot
   * - 2: slew tail of 2 uA, hysteresis, bleed
     - 3.13 to 3.48 us at tt, ss_cold, ff_hot and fs_hot, one opening at each, overshoot 28 to
       47 mV. sf_cold gave 4.09 us only with gmin 1e-15, and the hold and startup benches at tt
       stopped with "timestep too small" at the detector's edges.
     - Hysteresis withdrawn (note 7)
   * - 3: as 2 without hysteresis, starved source at 1/4
     - 3.26 us at tt, 3.53 us at ff_hot, 3.97 us at sf_cold, one opening at every corner
     - Bypass added
   * - 4: as 3 with the degeneration bypass, bleed kept
     - 2.18 to 3.03 us over the five corners, one opening, overshoot 14 to 58 mV, speed-up over the
       boost-off copy 3.6 to 5.6
     - Bleed removed (note 8)
   * - 5: as 4 without the bleed (the design)
     - 3.44 to 4.43 us over the five corners, one opening, overshoot 57 to 90 mV; see doc/boost.csv
       for the speed-up
     - Kept and drawn

The design target of a speed-up of 3 or more at every corner is missed at ff_hot and sf_cold by the
design (doc/boost.csv). The rise stretch of 8 us is met at every corner with 3.6 us of margin.
Attempt 4 met both, but only with the bleed, which made the simulations fail. A larger coupling
capacitor (0.21 pF for 0.12 pF) gained under 0.1 us at every corner and was not taken.

7 Hysteresis stops the simulator
================================

A hysteresis branch of 0.5 uA, added to the starved branch through a PMOS on DB while tripped,
made the switch release only when GATE came back to within about 40 mV of idle. Its positive
feedback around DET and DB made ngspice stop with "timestep too small" at the trip or the release in
the hold bench at tt and ff_hot and the startup bench at tt, at the same time points whatever the
iteration limit. With the branch's enable tied off, the same runs finished. The slew tail removed
the cause of the cycling, so one opening a rise holds at every corner without hysteresis, and the
branch was withdrawn.

8 The switched bleed stops the simulator
========================================

Even without hysteresis, runs stopped with "timestep too small" at the detector's edges: the hold
bench at tt and sf_cold and the startup bench at ff_hot and sf_cold (schematic), as in the failing
crossing of fs, 105 C and 3.0 V. A randomized test of bias, buffer, boost and line (eight input steps
of random size and timing, 42 seeds at sf_cold and 42 at tt, scratch decks outside the project) gave
5 failed runs of 84 with the bleed and none without it. A bleed stack of 2 um long devices (five
times the current) failed 24 of 42 at sf_cold, and an always-conducting stack failed 2 of 84. The
stack of six long devices is turned on and off by SW at the moment the switch changes state, and
ngspice could not solve those points. The bleed was removed. Its start-up role is covered in
note 4, and its share of the boost (it lowered PUB by about 0.13 V/us while the switch was open) is
the difference between attempts 4 and 5 of note 6. Afterwards every bench ran at every corner on
the schematic and on the extracted core without a simulator error.

9 Overshoot after the boost
===========================

The far end overshoots by 57 to 90 mV after the full-scale rise (step bench, schematic, largest at
ff_hot), and settles within 20 mV 3.4 to 4.4 us after the code edge. GATE falls to about 0.1 V at
the hot corners during the boost and must climb back past the release point before the switch
resets PUB, so the pull-up stays strong for about 0.5 us after the output has reached its level.
The boost-off copy overshoots more (219 mV at tt), because GATE sits at 0.065 V at the end of its
slower slew. No row limits the overshoot, and the step bench prints it as overshoot_mv.

10 Layout
=========

These failures were met while drawing buffer and boost (layout/draw.py) and were fixed there.

- LVS refused the schematics because of the estimated wire-load capacitors, which it counts as ideal
  elements. They were removed from tachy_buffer and tachy_boost, whose extracted netlists now carry
  the wiring.
- DRC TGO.a: the thick-oxide layer reached only 0.2 um past the buffer's substrate tap, where
  0.27 um is needed, and later cut across a new well tap beside the bypass switches. The layer was
  widened and the tap moved 0.4 um inward.
- DRC M1.b and M2.b: a jumper from XMLA2's drain to its gate bar left a 0.04 um notch, and 0.4 um via
  pads on 0.3 um wires left notches. The jumper was moved inside the bar and every wire is 0.4 um wide.
- DRC V1.b: a Metal1 jog in the boost put a second Via1 0.2 um from the first. The jog became a
  straight bar.
- LVS of the buffer found five NMOS in the layout against three in the schematic: the degeneration
  bypass had been drawn, but the netlist edit that should have added it had not matched its line and
  had left the netlist unchanged. The netlist now holds XMBA and XMBB, and the runs of attempts 1 to 3
  in note 6 were made without them.
- The script draws a via only where a wire's corner lies inside a pin of the same net, so a missed
  corner leaves an open that only LVS finds. The planted layout fault (a dropped gate wire of the
  input pair) is caught by LVS.
