==========================
tachy-column design notes
==========================

Each failure met in the design is kept here with its cause and fix. A note is also the record of an
attempt at a missed limit.

1 GATE floor during the boost
=============================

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

The step bench at tt gave 107 ns from the detector's trip to the switch opening, against a design
target of 20 ns. The starved current charges the detector output through the first inverter's
threshold. With the starved source at 0.5 uA (note 6) the schematic gives 71 to 133 ns over the five
corners (step bench, no mismatch). The pull-up still re-arms at every corner (rearm_ratio 0.91 to
0.93), so the delay gates no row, and it stays open. The hysteresis tried in note 7 acted only after
the first inverter had switched, so it did not shorten the delay.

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
6.0 at tt, 3.1 and 6.4 at ss_cold and 4.2 and 8.6 at sf_cold. The bench then counted a far end that
settled before IBIAS was complete as a wake time of 0 (ff_hot gave 0 and 5.6 us). It now judges the
far end against each code's ideal level, prints such a wake as a negative time and prints no time for
a far end that ends its hold outside the band. The bleed also deepens the boost. The step bench rises in 6.0 us at tt (was 7.0 us, boost_ua 21.2) and in 8.7 us at sf_cold
(was 10.0 us) in the full sign-off run, with iq_ua 9.91, the hold ratios and the phase margin at tt unchanged.

A first bleed without the SW device drew its 20 nA from VBP through the closed switch, which raised
iq_ua to 10.14. A slow path from PUB to VBP of 100 MOhm, tried as an ideal resistor since rppd cannot
reach it in sane area, woke in 15.1 us at sf_cold and weakened the boost.

The bleed was taken out once (attempt 5 of note 6) and restored. Without it the startup bench still
woke at every corner, but only because its 100 MOhm shunt passes about 27 nA through the reference
before IBIAS arrives. With the pin truly open the detector tripped as the bias came up and left PUB
0.11 to 0.19 V above VBP, with the pull-up at 2 to 8% of its idle current and a phase margin of 12
to 19 degrees in that held state (design review D1). The wake bench now starts from an open pin
(10 GOhm) with code 31 held and IBIAS 50 us late. It gives wake_ratio 0.023 at tt and 0.015 at
ff_hot without the bleed and 1.00 at every corner with it (schematic).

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

That did not cure the failure, it moved it. The hold bench still stopped at fs and 105 C with VDD
at 3.0 V, and the options tried later (abstol 1e-12, gmin 1e-15, pivrel 0.1, itl4 100, method trap)
only moved the failing time point. The name of the node is no clue: ib is the first node of the
deck, and at a 1e-20 s step every node fails the convergence test. Note 8 gives the cure.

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
low GATE. Both are off at idle, so the offset and the phase margin keep their values. The starved source is halved from four reference units in series to two (1/4 of the
copy's share), so the detector trips about 75 mV below idle instead of about 100 mV (62 to 92 mV
over the corners on the drawn boost, boost bench), which shortens the boost's onset. The starved
source's extra 0.25 uA raises the quiescent current from 9.91 uA to 10.16 uA at tt.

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
     - 2.18 to 3.03 us over the five corners, one opening, overshoot 14 to 58 mV
     - Bleed removed for the simulator failures (note 8)
   * - 5: as 4 without the bleed
     - 3.44 to 4.43 us over the five corners, one opening, overshoot 57 to 90 mV, speed-up 2.56 at
       sf_cold and 2.86 at ff_hot. An open bias pin strands the pull-up (note 4)
     - Bleed restored with backward Euler (note 8)
   * - 6: attempt 4 simulated with backward Euler (the design)
     - 2.19 to 3.03 us over the five corners, one opening; see doc/boost.csv for the speed-up
     - Kept and drawn

With backward Euler the design meets the speed-up target of 3 or more and the rise stretch at
every corner (doc/boost.csv, and settle_rise_mismatch_stretch over 10 samples at sf_cold). A larger
coupling capacitor (0.21 pF for 0.12 pF) gained under 0.1 us at every corner in attempt 5 and was
not taken.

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
of random size and timing, 42 seeds a case, scratch decks outside the project) gave 4 of 42 failed
runs at sf_cold with the bleed and none without it, and a bleed stack of 2 um long devices failed 24
of 42. The bleed's stack of long devices is turned on and off by SW at the moment the switch changes
state. Without the bleed the pull-up strands (note 4), and the startup bench still stopped once on
the extracted core, during the supply ramp as DET crossed the first inverter's threshold. Every
failure left ngspice at a state from which no step, however short, converged, whatever the
tolerances.

The cure is the integration formula. With backward Euler (option maxord=1 of method gear) the same
randomized test gave 0 of 42 failures at sf_cold with the bleed, 0 of 42 at tt, and 0 of 42 with the
2 um stack, and the failing startup run finished. The second-order formula extrapolates through the
fast edge of DET and DB and lands on states that Newton cannot leave, while backward Euler damps
them. Its truncation error is still held to reltol 1e-4 by the timestep control. The bleed is back,
and every configuration runs with maxord=1.

9 Overshoot after the boost
===========================

The far end overshoots after the full-scale rise by 14 to 57 mV (schematic, step bench, largest at
ff_hot and fs_hot), and settles within 20 mV 2.2 to 3.0 us after the code edge. GATE falls to about
0.15 V at the hot corners during the boost and must climb back past the trip point before the switch
resets PUB, so the pull-up stays strong for a few hundred nanoseconds after the output has reached
its level. The boost-off copy overshoots more (218 mV at tt), because GATE sits at 0.065 V at the end
of its slower slew. Partial rising steps trip the boost as well and overshoot by up to about 50 mV
at tt (sequence bench, schematic, doc/sequence_tt.png), and every step still settles within 20 mV
by 15 us. No row limits the overshoot, and the step bench prints it as overshoot_mv.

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
- DRC M2.e: DF's Metal2 riser to XMF1P's drain lay 0.23 um from DETF's riser to its gate over
  5.3 um, and both are 0.4 um wide, where 0.24 um is needed. The sign-off's DRC run does not report
  a space between two such wide lines, so the riser passed it. It was moved 20 nm to the right, and
  the tests now measure the space beside wide lines of both cells (layout/wide_space.py).
- LVS of the buffer found five NMOS in the layout against three in the schematic: the degeneration
  bypass had been drawn, but the netlist edit that should have added it had not matched its line and
  had left the netlist unchanged. The netlist now holds XMBA and XMBB, and the runs of attempts 1 to 3
  in note 6 were made without them.
- The script draws a via only where a wire's corner lies inside a pin of the same net, so a missed
  corner leaves an open that only LVS finds. The planted layout fault (a dropped gate wire of the
  input pair) is caught by LVS.

11 The bleed's bottom node falls below VSS in the drawn boost
=============================================================

On the extracted core the sequence bench gave stress_excess_v of 0.110 to 0.136 V over the five
corners, against 0.048 to 0.053 V on the schematic. The worst net was nb6, between XMBL6 and the
bleed switch XMBLS, which fell 0.11 to 0.14 V below VSS whenever SW fell at the end of a boost. The
extracted netlist coupled SW to nb6 by 1.08 fF. SW's second Metal2 riser ran 0.9 um beside nb6's
riser for 11 um, its Metal3 jog lay 0.3 um from nb6's Metal3 trace, and the gate bar of XMBLS lay
0.3 um from its drain bar. The minimum XMBLS cannot hold nb6 against that charge during SW's fall
of about 5 ns, and once the switch is off the node keeps it.

SW now reaches XMBLS from the inverter's riser through a Metal2 stub below the device, whose gate bar
was turned to the source side, and its jog to XMSW lies above the bleed rows. That left 0.27 fF,
mostly where the inverter's riser crosses nb6's trace, and gave 0.047 V at tt and 0.050 V at ss_cold
with nb6 still the lowest net. A gate capacitor from nb6 to VSS (XMBLC, 2 um by 2 um, 7 fF at 0 V)
takes another third off the dip. The jog's move also halved the coupling from SW to PUB (1.20 to
0.62 fF).

The sequence bench on the extracted core (signoff sim, sequence, the five corners, no mismatch) now
gives stress_excess_v of 0.046 to 0.053 V, set by the code inputs and the select lines as on the
schematic, with nb6 no lower than -0.033 V. The step bench at tt and sf_cold gives rise_us of 3.07
and 3.81 us (was 3.12 and 3.88), overshoot_mv of 46 and 36 (was 53 and 42) and switch_ns of 125 and
201 (unchanged), and the wake and hold benches at tt and ff_hot are unchanged. The boost's own
configuration passes DRC and LVS, with a detector trip of 64 to 92 mV.

12 The model's first rise was too fast
======================================

The model's rising settling time must agree with the transistor step within 15% at every corner
(model_agreement). Its node equations take the first stage, the second stage and the pull-up as DC
tables of the extracted buffer, the capacitances from an AC run, and the boost from a run in which
GATE is forced down and back up (bench model). The attempts are given in the following table, each
from one run of the model bench at the corners named (extracted buffer and boost).

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Attempt
     - Result
     - Outcome
   * - 1: switch opens and closes at the GATE levels where SW crossed mid-supply in one ramp,
       PUB follows GATE by the coupling ratio less the bleed from the moment the switch opens
     - 5.2% at tt, 3.9% at ff_hot, 4.8% at fs_hot, 25.0% at ss_cold, 16.7% at sf_cold, the model
       fast. The onset at sf_cold came late and the release early
     - Trip level and delay taken apart
   * - 2: trip and release levels with their delays, each from a slow and a fast ramp
     - 38.1% at tt, 23.9% at ss_cold, 19.4% at sf_cold, the model fast. PUB ran 15 to 18 mV
       below the transistors' through the slew, so the pull-up was too strong
     - PUB examined in the forced run and in the step
   * - 3: the switch's edge kicks PUB up by 23 to 26 mV as it opens, and the bleed draws on
       PUB only once its six-device stack, charged up while the switch was closed, has run down
       (0.8 to 1 us after the opening)
     - 0.0 to 1.1% at all five corners
     - Kept

The cause lay in the boost, not in the model's form. While the switch is closed, the bleed's inner
nodes charge up through the long devices to about 1.6 V, so after the switch opens the first
device's source sits above its gate and no current leaves PUB until the stack has discharged. In
the forced run the stack had been discharged by an earlier opening 2 us before, so the bleed acted
at once. The forced run now rests 8 us before the opening that sets the coupling and the kick, and
the bleed's onset is taken from the first opening, which follows the operating point as a step
from code 0 does. Once SW was routed clear of the bleed (note 11), its coupling to PUB halved
and the kick fell to 13 to 15 mV, and the model still agrees within 1.4% at every corner.

13 The latch's edges kick the shifters' core nodes
==================================================

The sequence bench drives the level shifters from the line latch, synthesised onto the kit's
standard cells by netlist/latch_cells.py, in place of PWL sources through 1 kOhm. The far end
settles as before at every corner (missed_steps 0, worst_settle_mv 0.0006 or less), but
stress_excess_v rose from 0.051 V to 0.100 V at tt and to 0.120 V at ff_hot (schematic). Each time
D falls, the shifter's core node QN is taken to -0.098 V at tt and -0.118 V at ff_hot. DN comes
from the flip-flop's Q_N, one inverter ahead of Q, so DN rises about 30 ps before D falls. Its charge
through the compensation capacitor XC1 then lands while the pull-down still holds QN, and the kick
of the falling D is left uncancelled.

DN from an inverter after Q was tried at tt. It lags D instead, and the rising D took Q to -0.18 V,
so the generator now requires every DN to be the Q_N of its own flip-flop. A 20 kOhm rppd in series
with each shifter input, to slow both edges well past the 30 ps skew, was tried next on a 130 us
part of the sequence at ff_hot. It made things worse (QN at -0.129 V, Q at -0.117 V), because the
compensating capacitor still acted while the pull-down held the node. The fix is a PMOS gate
capacitor from each core node to VDD (2u/1.5u), fully inverted near VSS, which takes up the kick.
On the same part of the sequence QN fell to -0.056 V (3u/2u gave -0.033 V), and each core node's
rise grew from 4.2 to 7.2 ns (10 to 90%). One `signoff sim` of the sequence and select benches at
all five corners (schematic) then gave stress_excess_v of 0.056 to 0.071 V, missed_steps 0 and
wrong_codes 0, also with VDD at 3.6 V and VDDL at 1.08 V.

14 Fall detector
================

The fall detector is the mirror of the rise detector and is placed in tachy_boost. An NMOS copy of
one second-stage part at the same 2 um length (XMFD, gate GATE) works through a cascode from VBNC
(XMFDC) against a PMOS source of reference units with a cascode from VBPC (XMFS, XMFSC). While
the copy's current exceeds the source's, DETF falls and two inverters take DF low. DF drives FALLN
of the buffer, where XMTF joins the slew tail to the tail in parallel with XMTE. DF never touches
the switch or the bypass. The step bench counts the trips during the fall as fall_openings.

With the tail alone, GATE rises only 85 to 94 mV above its idle level while the fall slews (step
bench, tt and ss at 105 C). The copy runs in moderate inversion, where doubling its current takes
about 50 mV on GATE, so the ratio of source to copy must stay near 3 or less for a trip.

The attempts are given in the following table. Every figure comes from signoff sim on the schematic
without mismatch. The rise is unchanged within 0.2% at tt (2.852 us before, 2.856 us after).

.. list-table::
   :header-rows: 1
   :widths: 35 40 25

   * - Attempt
     - Result
     - Outcome
   * - 1: copy 2u/2u (0.26 uA idle), two reference units in series (0.5 uA), trip near 50 mV
     - The operating point fails in the step bench at tt (gmin and source stepping fail, the
       transient operating point stops with "timestep too small") and in the loop bench at all
       three levels
     - Source doubled
   * - 2: copy 1.6u/2u (0.21 uA idle), one reference unit (1.0 uA), trip near 105 mV
     - Runs, but GATE never reaches the trip. fall_openings 0, fall_us 4.49 at tt as before
     - Copy widened
   * - 3: copy 2.6u/2u (0.34 uA idle), one reference unit, trip near 75 mV at tt
     - Step bench meets the fall target at the five corners and at ff, -40 C, 3.0 V (2.58 to 3.32
       us, one trip each), and misses it at ss, 105 C, 3.0 V with 4.03 us. The loop bench's
       operating point fails at tt (0.9 V) and at ff, -40 C, 3.0 V
     - Kept as the first cut, not ready for release

The step bench figures of attempt 3 are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - fall_us
     - fall_slew (V/us)
     - fall_openings
     - rise_us
     - boost_openings
     - overshoot_mv
   * - tt
     - 3.09
     - 0.90
     - 1
     - 2.86
     - 1
     - 27
   * - ss_cold
     - 2.81
     - 0.61
     - 1
     - 2.17
     - 1
     - 12
   * - ff_hot
     - 3.06
     - 1.07
     - 1
     - 3.04
     - 1
     - 58
   * - sf_cold
     - 3.32
     - 0.68
     - 1
     - 2.10
     - 1
     - 15
   * - fs_hot
     - 3.12
     - 1.04
     - 1
     - 3.06
     - 1
     - 53
   * - ff, -40 C, 3.0 V
     - 2.58
     - 1.08
     - 1
     - 2.44
     - 1
     - 27
   * - ss, 105 C, 3.0 V
     - 4.03
     - 0.65
     - 1
     - 3.49
     - 1
     - 30

At ss, 105 C and 3.0 V the detector trips 1.4 us after the code edge, because the trip there lies
near 94 mV, where GATE levels off on the main tail. The far end then undershoots by 31 mV and
recovers on the main tail alone. The idle bench gives iq_ua 10.59 at tt (10.16 before), and the
hold bench gives ratio_low 1.039 and ratio_high 0.960 at tt and 1.035 and 0.965 at ff_hot.

With FALLN held low (a scratch copy of the loop bench, switch closed, bypass off) the phase margin
is 53.4 degrees at tt, 58.7 at ss_cold, 47.7 at ff_hot, 55.8 at sf_cold, 49.7 at fs_hot, 52.9 at ff,
-40 C, 3.0 V and 52.6 at ss, 105 C, 3.0 V. The hot corners miss 50 degrees, because the tail of
3 uA raises gm1 while the degeneration stays in place.

The operating point is the open problem. Scratch runs of the loop bench's operating point at tt
showed that the operating point converges with the slew tail held on and with it held off, but
fails with DF in control whenever the trip lies below about 80 mV. A sweep of the node shunt
(option rshunt, scratch only) shows why. At shunts of 10 to 20 MOhm the bias moves, the tail
grows, and a second solution appears with the slew tail on, GATE above 1.6 V and OUT near 0 V. The
gmin stepping starts on that branch and cannot leave it. Copy widths of 2.2 and 2.6 um converged at
tt in that scratch deck and 2.8 and 3 um did not, so convergence of attempt 3 rests on a narrow
window. Four of the seven loop runs and both hot step runs needed source stepping after gmin
stepping had failed. A fix must remove the tripped branch of that homotopy, not only move the trip.

14.1 Second cut, detection node idling low
------------------------------------------

The second cut turns the detection node over so that a node at zero bias reads as not tripped, as
DET does in the rise detector. The copy XMFD (1u/2u, about 0.13 uA idle at tt) feeds a 1:1 PMOS
mirror (XMFM, XMFO, 2u/2u), and XMFO drives DETF against a sink of two VBNC units (XMFS1, XMFS2,
0.3u/10u, 0.25 uA). DETF idles at VSS and rises once the copy's current doubles, and one inverter
(XMF1N, XMF1P) takes DF low. The trip is set by a current ratio between two outputs of the same
IBIAS, so it follows process and temperature. The idle current of the detector is the copy and its
mirrored image, about 0.26 uA.

A single inverter is used because three inverters kept the homotopy's tripped branch. At the large
conductances of gmin stepping every inverter output is held near VSS, so with three stages DF
started low with the slew tail on. With one stage, DF follows DETF directly. In a scratch copy of
the loop bench's operating point (tt and ff at -40 C and 3.0 V, outputs at 0.2, 0.9 and 1.6 V),
three inverters failed two of the six points and one inverter passed all six on dynamic gmin
stepping. A mirror of 1u/2u then failed sf_cold at 0.2 V, and 2u/2u passed sf_cold, tt and ff at
-40 C, but the full loop benches then failed ss_cold (gmin and source stepping both fail, and the
transient operating point ends the run). The operating point is still open, and the result of each
size shows that the search sits on a narrow margin rather than on a removed branch.

The step bench figures of the second cut are given in the following table. They come from signoff
sim on the schematic with the 1u/2u mirror, before the mirror was widened. fall_openings_rise
counts DF trips from 5 us to 49.9 us, and fall_trip_mv is GATE at the DF edge over its level
before the fall, so it includes the detector's delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - fall_us
     - fall_openings
     - fall_openings_rise
     - rise_us
     - boost_openings
     - overshoot_mv
     - rearm_ratio
     - fall_trip_mv
   * - tt
     - 1.76
     - 1
     - 0
     - 1.85
     - 1
     - 17
     - 0.924
     - 84
   * - ss_cold
     - 1.89
     - 1
     - 0
     - 2.24
     - 1
     - 6
     - 0.914
     - 65
   * - ff_hot
     - 2.28
     - 1
     - 0
     - 2.99
     - 1
     - 47
     - 0.933
     - 105
   * - sf_cold
     - 1.86
     - 1
     - 0
     - 2.13
     - 1
     - 9
     - 0.912
     - 68
   * - fs_hot
     - 1.66
     - 1
     - 0
     - 2.96
     - 1
     - 39
     - 0.934
     - 104
   * - ff, -40 C, 3.0 V
     - 1.55
     - 1
     - 0
     - 1.63
     - 1
     - 19
     - 0.912
     - 69
   * - ss, 105 C, 3.0 V
     - 2.05
     - 1
     - 0
     - 2.18
     - 1
     - 18
     - 0.934
     - 96

Every corner and both crossings settle the fall within 2.3 us, with one trip during the fall and
none during the rise. The loop benches with the 2u/2u mirror give pm_deg of 58.9 to 65.6 degrees
(loop) and 54.9 to 62.7 degrees (loop_tripped) at every run that reached its operating point. The
offset, idle, hold, wake and startup benches were not run on the second cut.

The operating point that the second cut left open was traced to the loop bench. Its search stopped
in the rise detector's tripped state, with GATE near VSS, PUB bled low and OUT at VDD, a state
that is no solution of the circuit. A shunt of 1 TOhm on every node cured one corner and broke
another. The loop bench now holds DB, SW and DF at their idle levels by sources and prints their
current, which is 1.1 nA or less at every corner, so the held point is the circuit's own. The
phase margin equals that of the free run wherever both converge (64.72 and 64.72 degrees at tt).

The review of the change (design review G2) found the trip of 27 to 40 mV too close to a held code
under mismatch. The copy is now 2u/2u (3.5 mV sigma) against four VBNC units, and the boost's own
bench gives a trip of 37 to 45 mV over the five corners. A sink of six units gave 63 to 82 mV,
too close to the 85 mV that GATE rises on the tail alone. The final schematic run (step bench,
five corners and both crossings) gives fall_us of 1.59 to 2.50 us, one trip a fall and none during
the rise. The idle current at tt is 11.06 uA with the fall detector and the floor reference.

15 Release of the rise's boost
==============================

The detector closes the switch only once GATE has climbed back above the release level, and the
loop drove GATE 0.24 to 0.35 V below its idle level during the boost. When the output arrived, GATE
still had to climb 0.17 to 0.28 V, and the pull-up stayed boosted meanwhile. The partial bench
(codes 0 to 16, then rising steps of one, two and four LSB and the same steps falling, then back
to 0) measures the half-scale rise and the small steps. Before the change it gave a far-end
overshoot of 57 mV at tt, 84 mV at ff_hot, 63 mV at ss and 105 C and 42 mV at sf_cold on the
half-scale rise, with the pull-up peaking at 38 to 45 uA. The switch closed only after the far end
had passed its final level by 6 to 50 mV.

A floor on GATE's travel was chosen in preference to a release taken from the pair's balance,
because the floor lives in the boost alone and keeps every port. While DB is low, the follower XMG
sources current into GATE from VDD. Its gate VFL comes from a replica stack of 0.25 uA (four
reference units in series) through XMGR, of the same size as XMG, and XMGC, a copy of one
second-stage part. The floor is therefore set by current ratios and tracks idle GATE over process
and temperature. The replica adds 0.25 uA to the quiescent current, and the floor is off at idle.
A scratch deck with an ideal floor 0.15 V below idle GATE at ff_hot gave 25 mV, and a scratch deck
that forced the release from the pair's balance through an ideal switch on DET stopped with
"timestep too small" at the release, so that route was not pursued.

The attempts are given in the following table. Every figure comes from `signoff sim` of the step
and partial benches on the schematic without mismatch, at the five corners and at the crossings of
ss at 105 C and of ff at -40 C and 3.0 V.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Attempt
     - Result
     - Outcome
   * - 1: the floor (XMGS1 to XMGS4, XMGR, XMGC, XMGE, XMG)
     - Half-scale overshoot 14 to 36 mV (36 mV at ff_hot), full-scale 17 to 25 mV, rise_us 2.39
       to 4.38 us. The switch opened twice on the full-scale rise at tt, ss_cold, sf_cold and ff
       at -40 C
     - Cause traced to the bleed
   * - 2: as 1 with a second coupling capacitor XCC2 of 0.12 pF
     - One opening at every corner and crossing, results below
     - Kept

In attempt 1, the bleed lowered PUB by about 0.1 V a microsecond while GATE rested on the floor, so
the pull-up grew to 42 uA at tt by the end of the full-scale slew. The output then slewed faster
than the first stage allows, the current through Cc lifted GATE past the release level with the far
end still 70 mV short, and the detector tripped again once the pull-up had dropped back (a scratch
rerun of the step deck at tt with GATE, PUB, DET and SW saved). XCC2 doubles the capacitance on PUB,
so the bleed ramps it half as fast, and raises the coupling ratio from 0.75 to 0.85.

The results of attempt 2 are given in the following table (overshoot at the far end, in mV).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Full scale
     - rise_us
     - rearm_ratio
     - Half scale
     - half_rise_us
     - Four LSB
   * - tt
     - 16.1
     - 2.65
     - 0.924
     - 27.9
     - 2.69
     - 31.1
   * - ss_cold
     - 11.4
     - 2.86
     - 0.914
     - 18.6
     - 1.71
     - 24.5
   * - ff_hot
     - 26.5
     - 3.60
     - 0.933
     - 40.7
     - 2.92
     - 40.6
   * - sf_cold
     - 13.1
     - 2.79
     - 0.912
     - 21.2
     - 2.45
     - 26.3
   * - fs_hot
     - 23.6
     - 3.60
     - 0.934
     - 38.2
     - 2.94
     - 38.9
   * - ss, 105 C
     - 20.2
     - 3.94
     - 0.934
     - 35.6
     - 3.31
     - 37.5
   * - ff, -40 C, 3.0 V
     - 14.5
     - 2.43
     - 0.912
     - 22.7
     - 2.25
     - 26.7

The switch opens exactly once on the full-scale, the half-scale and the four-LSB rise at every
corner and crossing, and never on the one-LSB and two-LSB rises (overshoot 4.9 to 7.7 mV and 12.2 to
17.9 mV) or on the falling steps. GATE now stops 0.17 V (sf_cold) to 0.24 V (ff_hot) below its idle
level, the pull-up peaks at 26 to 30 uA on the half-scale rise, and the switch closes while the far
end is still 6 to 29 mV short of its level. The half-scale overshoot at ff_hot keeps 4.5 mV of
margin to one LSB, without mismatch.

The other benches hold at every corner on the schematic. The hold bench gives ratio_low of 1.03 to
1.04 and ratio_high of 0.95 to 0.97, the wake bench a wake_ratio of 1.00, and the startup bench a
rise_us of 2.65 to 3.60 us. The idle bench gives iq_ua 10.49 at tt. XCC2 adds 0.12 pF to GATE, and
the loop bench gives pm_deg 58.4 at tt and 54.0 at ff_hot (58.8 and 54.3 before the change).

The boost's own bench (boost_trip, a slow GATE ramp through 1 MOhm) stopped short of the trip at
ff_hot and fs_hot with this floor. The floor's enable hung on DB, which sagged to 3.0 V as DET
rose, so XMGE half conducted and XMG held GATE 92 mV below idle, above the trip. The enable is now
an NMOS on SW, so the floor waits for a whole trip, and the bench trips at 62 to 92 mV again. A
longer PMOS enable on DB, tried first, did not help. The final schematic run gives a full-scale
overshoot of 6.5 to 21.2 mV, a half-scale overshoot of 11.2 to 36.5 mV and rise_us of 2.47 to
3.45 us over the five corners and both crossings, with one opening on the four-LSB rise and none
on one and two LSB.

16 Operating points after the fall detector and the floor
=========================================================

A clean-clone run of the whole sign-off found no operating point in four of the twenty mismatch
samples of the step bench (ss_cold samples 3 and 8, sf_cold samples 3 and 5), in two of the twenty
of the hold bench (ff_hot and fs_hot, sample 4), and in two decks of the model bench (the
capacitance deck at ss_cold and the boost deck at sf_cold). Dynamic and true gmin stepping and
source stepping failed in each, and the step samples then stopped in the transient operating
point with "timestep too small". Every run that found its point met its rows.

Scratch copies of the failing run decks, changed to an operating point alone, gave the causes.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Deck
     - Change
     - Result
   * - step, ss_cold sample 3
     - DF held at VDD by a source; DB or SW held instead; all three held
     - converges on dynamic gmin; fails; converges
   * - step, ss_cold sample 3
     - DF held at VSS
     - converges, GATE at 0.738 V as with DF at VDD, so the slew tail alone moves no point
   * - step, ss_cold sample 3
     - .nodeset on DF, on DB, SW and DF; .option itl1=1000; a 1 GOhm resistor from the bleed's
       bottom node to VSS
     - each fails
   * - step, ss_cold samples 3 and 8
     - .ic on DF, a transient of 2 us
     - converges on dynamic gmin; after 2 us DB and DF stand at VDD and SW at VSS
   * - model boost deck, sf_cold (GATE and OUT forced)
     - DB or SW held; DF held
     - converges; fails
   * - model capacitance deck, ss_cold (GATE, OUT, DB, SW and DF already held)
     - PUB or VBP held; a 1 GOhm resistor from the bleed's bottom node nb6 to VSS; .nodeset on the
       bleed stack's inner nodes; .option rshunt=1e13; .option itl1=1000
     - each converges
   * - step, ss_cold samples 3 and 8, and the model boost deck
     - .option rshunt=1e13
     - converges, the step samples through the transient operating point

The circuit has one operating point, with DB and DF at VDD and SW at VSS, and the search fails on two
things. One is the loops through the detectors: DF low enables the slew tail, which lifts GATE,
which holds DF low, and DB and SW close a like loop through the pull-up. The homotopy starts with
every node near VSS, where DF and DB read as tripped, and the loops hold it there. The other is the
bleed stack. While XMBLS is off, the inner nodes nb1 to nb6 have no DC path but leakage, which at
-40 C leaves them without a defined voltage, and one of them is enough to stop the search even with
every detector output held.

Two changes cure both. The channel's configuration adds rshunt=1e13, 10 TOhm on every node, which
carries 0.3 pA at 3 V against the 20 nA bleed and the 0.25 uA floor reference. Note 5 records that 1
TOhm broke other runs, but that was with the second-order formula; with backward Euler the sequence
at sf_cold runs through (missed_steps 0, device stress 0.068 V over the supply). The benches whose
supplies stand at t = 0 (step, partial, hold, idle, select) include bench/op_hold.sp, an initial
condition on DB, SW and DF at their idle levels, and so do the model's transient decks. ngspice
holds an initial condition for the transient's operating point only and releases it at the first
time step, so the transient runs on from the circuit's own point. The step bench prints
start_trips, the trips of either detector between that point and the first code edge, and the rows
quiet_start (every corner) and quiet_start_mismatch (the twenty step samples) hold it at zero. The
loop benches and the model's operating-point and AC decks hold the same pins by sources, as before.

After the change, `signoff sim` on the drawn buffer and boost gave the following. The step bench at
ss_cold and sf_cold ran all twenty samples with no homotopy (rise_us 2.61 to 3.30 us, one opening
each, rearm_ratio 0.910 to 0.916, start_trips 0). The hold bench at ff_hot and fs_hot ran all twenty
samples (ratio_low 1.033 to 1.035, ratio_high 0.965 to 0.966). The model bench at ss_cold and sf_cold
gave error_budget 5.63 and 5.88 mV and model_agreement 0.61 and 0.78%. The nominal rise at ss_cold
moved from 2.993 to 2.986 us. The loop, loop_tripped, offset and partial benches at tt and ff_hot
gave phase margins of 57.8 deg and more (53.9 deg tripped), an offset sigma of 1.55 and 1.58 mV,
and a half-scale overshoot of 26.8 and 41.1 mV.

The bleed stack's inner nodes float in silicon too, at a level set by leakage. A switch at the top
of the stack would tie them to VSS through the stack, at the cost of their charge drawn from PUB
each time the switch opens; that change is not made here.

17 Model agreement at fs_hot
============================

The clean-clone run of the whole sign-off after note 16 met every row but model_agreement, which
gave 31.5% at fs_hot against 0.61 to 0.88% at the other four corners. The model's rise is 3.54 us
and the transistors' 2.69 us. The following table gives the far-end overshoot of both, read from
the rise.csv records of that run's model bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Agreement (%)
   * - tt
     - 11.8
     - 9.1
     - 0.88
   * - ss_cold
     - 5.5
     - 4.3
     - 0.78
   * - ff_hot
     - 24.8
     - 22.8
     - 0.69
   * - sf_cold
     - 7.7
     - 6.0
     - 0.61
   * - fs_hot
     - 20.8
     - 18.2
     - 31.5

The model's overshoot is 1.2 to 2.7 mV above the transistors' at every corner, and at fs_hot the
two fall on either side of the 20 mV settling band. The transistors' far end enters the band on
its way up and stays there, while the model's leaves it at the peak and settles only as the
overshoot decays. The model's slew leads the transistors' by about 50 ns, and from 2.8 us on (the
far end within 40 mV of its level) its far end, GATE and PUB stay within 4.5 mV, 2.7 mV and 5.0 mV
of the transistors'. The settling
time is discontinuous where the overshoot meets the band, so a corner whose overshoot lies within a
few millivolts of 20 mV turns a small error of the model into a large one of the figure. The
transistors' rise at fs_hot and at ff_hot (2.69 and 3.63 us) differs for the same reason. Neither
rshunt nor the held operating point of note 16 moves the transistors' figure. Reruns of that run's
step deck at fs_hot gave 2.695 us and 18.17 mV without rshunt, and 2.695 us and 18.14 mV without the
initial condition.

The row stays unmet and is listed in signoff/pending. The model is not retuned to it. The cure
that the analysis points to lies in the design: an overshoot held clearly below the band at the
hot corners would settle the rise on its first entry at every corner, for the model and the
transistors alike.

18 The model's fall and half-scale rise
======================================

The model of note 12 was revised three times against the rising agreement and was checked by no
figure it had not been fitted on. It now also predicts the full-scale fall (code 31 to 0) and the
half-scale rise (code 0 to 16) from block runs of the same kind, and no parameter or equation was
set from the new figures. Each edge takes the first-stage tables at the tree level after it, the
operating point at the level before it, and its own tree delay from one select transient in which
the edges come 50 ns apart (2.4 to 3.9 ns over the corners). The first stage is swept in three
states at each of the three input levels: idle, boosted, and fall (DF low, DB high, SW low).

While DF is tripped and the switch is closed, the node equations of note 12 take the following
form.

- C_G dV_G/dt = -I_1F(V_INN, V_G) - I_Z at GATE, where I_1F is the first stage with the slew
  tail on and the degeneration in place. The GATE floor is off, because it is enabled from SW.
- dV_PUB/dt = (V_BP - V_PUB) / tau_S at PUB, the closed switch as in the idle state.
- DF trips t_FT after GATE rises past V_FT and releases t_FR after GATE falls past V_FR.

With the switch open the boosted table applies whatever DF does, because XMTE and XMTF enable the
same slew tail. A detector that finds GATE already past its next level when it changes state
changes back after its delay. Neither case arises on the three edges at any corner. The block run
`fall` forces GATE above its idle level at 1.6 V, at 0.05 and 0.4 V/us up and at 0.1 and 0.8 V/us
down, and never low enough to trip the rise detector. Each edge of DF (at VDD/2) is placed on its
ramp extended past the ramp's end, and the two rates each way give a level and a delay, as the
boost run does for the switch. The fall state is physics that the rise never reaches, because DF
does not trip on the rise in the model or in the transistor run at any corner. The rise agreement
is 0.88% at tt before and after the change. The model rise at fs_hot moved from 3.5430 to 3.5427 us
because FALLN of the held buffer now stands on its own source, which moves the first-stage tables
by 1e-14 A.

The transistor reference is one transient that holds code 0 for 5 us and then steps to 31, to 0 and
to 16, with holds of 45, 45 and 30 us as in the step and partial benches. Its rise gives the
same figure as the earlier run of 50 us. A single model bench run at tt took 2 min 37 s before
the change and 4 min 40 s after it, with the machine shared in both runs. The step transient grew
from 50 to 125 us, and the first-stage run from two sweeps to nine.

The fall detector figures from the block run are given in the following table (levels above idle
GATE at 1.6 V).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip (mV)
     - Trip delay (ns)
     - Release (mV)
     - Release delay (ns)
   * - tt
     - 56.7
     - 89
     - 18.4
     - 135
   * - ss_cold
     - 52.0
     - 81
     - 17.0
     - 114
   * - ff_hot
     - 63.8
     - 98
     - 21.7
     - 160
   * - sf_cold
     - 51.4
     - 81
     - 16.6
     - 112
   * - fs_hot
     - 64.5
     - 98
     - 22.1
     - 162

In the model as in the transistor run, DF trips once on every fall and never on a rise, and the
switch opens once on every rise and never on the fall. The model's DF trips 75 to 107 ns and
releases 63 to 95 ns before the transistors' does.

The figures of one run at the five corners (`signoff sim signoff/channel.toml model --corner
tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2`, extracted buffer and boost) are given in the following
table. Times are in us from the code edge, agreement in percent.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise, model
     - Rise, transistors
     - Rise agreement
     - Fall, model
     - Fall, transistors
     - Fall agreement
     - Half rise, model
     - Half rise, transistors
     - Half rise agreement
   * - tt
     - 2.732
     - 2.756
     - 0.88
     - 1.814
     - 1.878
     - 3.41
     - 2.789
     - 2.738
     - 1.87
   * - ss_cold
     - 2.963
     - 2.986
     - 0.78
     - 1.943
     - 2.019
     - 3.77
     - 1.771
     - 1.758
     - 0.79
   * - ff_hot
     - 3.655
     - 3.630
     - 0.69
     - 2.438
     - 2.401
     - 1.51
     - 3.057
     - 3.105
     - 1.55
   * - sf_cold
     - 2.859
     - 2.877
     - 0.61
     - 1.931
     - 1.999
     - 3.39
     - 2.427
     - 1.762
     - 37.78
   * - fs_hot
     - 3.543
     - 2.695
     - 31.45
     - 1.710
     - 2.324
     - 26.43
     - 3.073
     - 3.091
     - 0.57

Three figures miss 15%: the rise at fs_hot (31.45%), the fall at fs_hot (26.43%) and the
half-scale rise at sf_cold (37.78%). The rise at fs_hot misses with the model as it stood before
this change as well (31.46% on the same netlists), so row model_agreement fails there. In each miss
the far end passes its final level by close to the 20 mV band, and one side stays inside the band
while the other leaves it for the length of the overshoot. The peaks past the final level are given
in the following table.

.. list-table::
   :header-rows: 1

   * - Edge
     - Model (mV)
     - Transistors (mV)
   * - Rise, fs_hot
     - 20.7
     - 18.2
   * - Fall, fs_hot
     - 18.6
     - 20.9
   * - Half rise, sf_cold
     - 20.3
     - 18.2

On every edge the model's peak lies within 3 mV of the transistors' (41.1 and 41.0 mV on the half
rise at ff_hot). The settling
time jumps where a peak meets the band, so its agreement cannot hold 15% there however close the
waveforms are. The fall and half-rise figures are printed at every corner and carry no row.

19 Time of the sign-off
=======================

ngspice holds every time step to the print step of a transient unless a maximum step is given, so
the sequence bench (10 ns over 360 us) took at least 36,000 steps, and most of them fall where the
channel has long settled. The sequence, hold and wake benches now give a maximum step of 100 ns.
Their figures are levels and currents at the end of each hold, and the edges still take the short
steps that the timestep control sets. The following table gives reruns of run decks of the clean-
clone sign-off of note 16, by hand with ngspice -b and the kit's .spiceinit, on a machine shared
with other runs.

.. list-table::
   :header-rows: 1

   * - Deck
     - Maximum step
     - Time points
     - Time (s)
     - Figures
   * - sequence, tt
     - 10 ns (print step)
     - 49,971
     - 582
     - missed_steps 0, worst_settle_mv 0.001, worst_level_mv 0.969
   * - sequence, tt
     - 100 ns
     - 18,770
     - 323
     - the same
   * - hold, ff_hot
     - 10 ns (print step)
     - 16,674
     - 101
     - ratio_low 1.03462, ratio_high 0.965118
   * - hold, ff_hot
     - 100 ns
     - 4,489
     - 62
     - the same
   * - select, ff_hot
     - 10 ns and 50 ns
     - 23,097 and 18,256
     - 188 and 183
     - wrong_codes 0; kept at the print step

The step and partial benches keep their 5 ns print step as the maximum, because their figures are
dynamic and backward Euler damps a waveform more the longer its step. The step deck at ff_hot gave
an overshoot of 22.98, 22.81, 21.97 and 21.10 mV at maximum steps of 2.5, 5, 20 and 50 ns, and
rise_us of 3.632, 3.630, 3.604 and 3.560 us. The string fault is now caught by select_codes, the
shortest bench that sees a tap's level, in place of the model bench's error_budget.

The boost's own bench took 436 and 476 s at ss_cold and sf_cold against 13 to 16 s elsewhere. After
the rise detector trips, the floor lifts GATE against the 1 MOhm source and the ramp pulls it back,
so the two take turns at the trip point, with 275,000 to 305,000 time points until the ramp ends at
250 us. The ramp cannot end sooner, because at tt, ff_hot and fs_hot the switch opens only at 219,
244 and 243 us. GATE lags its source by over 100 mV there (trip_mv 75.5 mV at tt with the source
199 mV below idle), for a cause not traced here, and the hot corners trip within 7 us of the
ramp's end, which leaves the bench itself little margin. The configurations of signoff/ now run side by side in `make test`, because the boost's
five runs left three cores idle while the channel waited.

The main job was moved onto the drawn buffer and boost, with make layout as its prerequisite. CI
runs the main job beside make test, and both then ran layout/draw.py at once. The kit's PCell
library writes and removes one fixed file in /tmp as it loads, so one of the two stopped with
"No such file or directory: '/tmp/bondpad_code_pre.py'" and CI failed after 94 s (clean clone of
commit b89dcff). The main job runs the schematic again. Running it on the drawn cells needs a GDS
that neither job rewrites while the other reads it, which is left open.

20 Operating points from the transient fallback
===============================================

ngspice turns a failed operating-point search into a transient one without stopping, and the
result passed. In the clean-clone run of commit d31d08d, 8 of the 50 offset samples at tt (samples
7, 14, 22, 26, 34, 46, 48 and 49) and both transients of the boost bench at ss_cold took that
fallback, and the offset deck held no detector and printed no detector state.

The offset samples stop in the fall detector's loop. DF low enables the slew tail, the tail lifts
GATE, and GATE drives the detector copy, whose current, mirrored into DETF, holds DF low. Held at
DF alone through the search, all 11 samples that fell back with either a plain or a node-set
operating point converged without the fallback; held at DB alone 4 did, at SW alone 3. A node set
rescued one set of samples and lost another, so the failure lies in the homotopy's path, not in a
missing DC path. ngspice releases both .ic and .nodeset after the first pass of an ``op``, and
keeps an .ic through the whole search only for a transient's starting point. The offset bench is
therefore a 10 us transient whose operating point holds DB, SW and DF as bench/op_hold.sp does,
with the routes of tachy_wires loaded. It prints the detectors' states and prints offset_mv only
where both detectors are idle, the far end is within half an LSB of its input and it moved less
than 0.01 mV over the last 5 us. All 50 samples now converge by dynamic gmin stepping, and the
sigma moved from 1.549081 to 1.549106 mV (at most 1.3 uV a sample).

The boost bench at ss_cold fell back because the bleed stack's inner nodes (nb1 to nb6) have no DC
path while XMBLS is off. The channel's configuration had the cure, a 10 TOhm shunt on every node,
but buffer.toml and boost.toml did not. Both now carry it, and the boost bench holds the detector
outputs as the others do. The fallback's point and the direct one differ only at those inner nodes
(0.26 to 0.30 V against 0.40 to 0.43 V), which moved trip_mv at ss_cold by 0.25 mV (62.26 to 62.51
mV).

The static tap bench found the same with node sets, so it leaves the buffer out (note 22), and every
one of its points converges by gmin stepping.

21 Measurements that passed on a dead signal
============================================

A figure that a dead or inverted signal still prints is a pass that proves nothing. The following
were found by known-answer runs of each bench's lines on ideal stand-ins and are mended in the
benches.

- The partial bench's three rows are max-only. A far end that never rose gave about 0 mV of
  overshoot, and a stuck or inverted SW or DF counted 0 openings or trips. Each figure is now
  printed only where every held level is within half an LSB of its code, each detector is idle at
  every window's end, the switch opens on the half-scale rise and DF trips on the 4-LSB fall. Both
  trips were counted at all five corners (schematic) before they became conditions.
- A loop of the wrong sign read as 234 degrees of phase margin, and a level without a unity-gain
  crossing kept the level before it. The loop benches clear each level's measures and withhold the
  margin where a level has no crossing or a margin outside 180 degrees either way.
- A dead far end gives every offset sample the same offset, and a sigma of 0 would pass its row
  (note 20 gives the offset bench's conditions).
- The step, hold and startup benches used the values of failed measures in later lines, so a wrong
  or missing signal ended the run on an ngspice error, not on the measurement. Each measure's
  result is now set first to a value that no figure can stand on, and each figure is printed only
  where the measures it takes ran. Of the bench lines' refusal cases, one still ends on an ngspice
  error, the step bench without a DF node at all, where the deck cannot read the vector.
- The idle and wake benches printed their currents whatever level the far end held. They print only
  where the far end holds its code's level.

22 Cost of the proof
====================

The clean-clone run of commit d31d08d took 2204 s on 8 cores and about 14,000 CPU-seconds, so two
cores would need about 7,100 s against CI's limit of 7,200 s. Most of it was spent in work that no
row read: faults that reran a 66 us transient of the whole channel to see one wrong tap level,
benches that ran on after their figures were taken, and the half-scale fall of the partial bench.

A transient's cost is set by its code edges. Each code edge switches level shifters whose outputs
swing in 0.25 to 0.35 ns, and the step stays at 4 to 20 ps for about 10 ns, so an edge takes about
500 time points at about 12 ms each, against about 1 ms for a point in a quiet hold. The select
bench spends 95% of its time within 50 ns of its 33 code edges, and the sequence bench about 1,500
points at each line edge, a third of them in the latch's clock burst. A larger maximum step helps
only between the edges, and the maximum step of the step, rise and partial benches stays at their 5
ns print step, because backward Euler damps their overshoots more the longer the step (note 19).

The following changes were made. No row, corner, sample count, block or logic left the runs.

- The tree and string faults run a static tap bench: one DC sweep of the code through the string,
  the five shifters and the tree, loaded by a copy of the input pair's gates, with the tree output
  against each code's level and each shifter's outputs against their rails (row tap_codes). It
  takes about 3 s a corner, against 204 s for the select bench that the faults ran before.
- The model bench runs its accuracy part alone as bench model_accuracy (operating points, code
  levels, device copies, transfer and noise, without the settling tables and the transistor step),
  which gives the same error_mv to every digit. The string fault moves its error_mv to 205.6 mV at
  tt (row accuracy_budget), so a circuit fault moves a figure of the model again, for 42 s a run.
- The boost bench ends each transient where its detector crosses mid-supply, and gives no figure
  where it never does.
- The mismatch samples of the rise run a rise-only deck (bench/rise.sp) that shares the step
  bench's circuit and its rise measures (bench/step_rig.sp and bench/step_rise.sp), ends at 50 us
  and steps up to 20 ns. The samples' rows bound times, counts and a ratio with wide margins, and
  at sf_cold (sample 1) the 20 ns step moved rise_us from 3.172 to 3.180 us and the overshoot from
  6.16 to 5.84 mV, against 10 ns (3.174 us, 6.03 mV) and 5 ns, with the same opening count and
  rearm_ratio. The step bench keeps 5 ns at every corner for its overshoot.
- The partial bench ends after its last small step; the half-scale fall is the record target make
  half-fall.
- The sequence bench runs five lines (power-up at code 0, the full-scale rise and fall, the
  half-scale rise and the carry fall from code 16 to 15, which switches every bit), where it ran
  twelve. The shorter lines that it dropped (1-LSB steps, and steps between mid codes) are run at
  every corner by the partial bench.
- The hold and wake benches step up to 250 ns between edges, and the select bench holds each code
  1 us and reads the tree output 0.9 us after its edge, with steps up to 100 ns. The startup bench
  was tried with steps up to 100 ns and kept at its 10 ns print step: at tt the rise moved by 0.01
  us, but at ff_hot, where the first rise overshoots near the 20 mV band, the longer step damped
  the overshoot below the band and the rise read 2.69 us where it takes 3.56 us (the CI runs of
  commits ee52676 and 39b831a printed 2.69 us, and a signoff sim of the startup bench at its 10 ns
  step on commit ca95fd1 3.56 us).
- The select and tap benches share one rig (bench/tap_rig.sp) of the string, the five shifters
  and the tree, whose output is loaded by a copy of the input pair's gates, inverted as in the
  buffer. The buffer, the boost and their loops no longer run in the select bench, which made a
  run about 40% cheaper for the same levels (worst_vin_mv 0.903 at tt).
- The model's transistor step holds the full-scale rise 20 us where it held 45 us. The rise and
  fall times are the same to every printed digit at tt and fs_hot, and the half-scale rise that
  follows them settles 3 ns earlier (2.738 to 2.735 us at tt, 3.091 to 3.088 us at fs_hot). The
  model reads the 32 code levels from one DC sweep of the code, where it solved 32 operating
  points with the circuit read again each time, with the same levels to every printed digit, so
  the accuracy part alone takes 14 s where it took 42 s.
- CI gives the sign-off one core less than the machine has, so that the main job runs on its own
  core. With more runs than cores, each run took up to a third more CPU time in contention.

The following table gives each bench's time at tt before and after, from single runs on the
extracted buffer and boost while two to eight other runs shared the machine, so each time is good to
about 15%, and the figures that moved.

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Before (s)
     - After (s)
     - Figures
   * - step (rise and fall)
     - 93
     - 85
     - the same to every printed digit
   * - rise (mismatch samples)
     - 93, as step
     - 51
     - the rise's figures of step, the same
   * - partial
     - 175
     - 152
     - the same; half-scale fall moved to make half-fall (1.2316 us, 13.967 mV)
   * - select
     - 204
     - 193
     - worst_vin_mv 0.904 to 0.9029, read 1 us earlier
   * - sequence
     - 467
     - 254
     - missed_steps 0, stress_v 3.3619 V, both the same
   * - hold
     - 46
     - 36
     - the same
   * - startup
     - 74
     - 74, kept
     - a 100 ns step gave 27 s but moved rise_us at ff_hot from 3.56 to 2.69 us
   * - wake
     - 58
     - 52
     - the same
   * - boost_trip
     - 15 (tt), 447 (ss_cold)
     - 9 (tt), 6 (ss_cold)
     - trip_mv at ss_cold 62.26 to 62.51 mV (note 20)
   * - tree and string faults
     - 204 a corner (select)
     - 3 a corner (taps)
     - wrong_codes 2 and 26
   * - model
     - 296
     - 234
     - the same; model_accuracy alone 42 s

Two clean-clone runs of ``.ci/run`` with an empty HOME measured the result. The run of commit
ee52676 (the benches above without the select rig, the model's changes and the rise deck's 20 ns
step) took 1381 s and 9,933 CPU-seconds. The run of commit 39b831a took 1271 s and 8,797
CPU-seconds, both with exit 0 and channel.toml OPEN on the three model rows only. The run of
commit dad0710, with the startup bench back at its 10 ns step, took 1304 s and 8,890 CPU-seconds
with the same verdicts. The following
table gives the seconds of each bench's runs added up, in that run and in the run of commit
d31d08d, with every run sharing the machine with seven others.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - d31d08d (s)
     - 39b831a (s)
   * - sequence (and the main job)
     - 5 (1)
     - 2866 (577)
     - 1515 (about 300)
   * - step and rise
     - 27
     - 2550
     - 909 and 543
   * - select
     - 7
     - 1482
     - 1120
   * - model and model_accuracy
     - 5 and 1
     - 1418
     - 1252 and 19
   * - boost_trip
     - 5
     - 1179
     - 28 (the check)
   * - partial
     - 5
     - 942
     - 897
   * - hold
     - 25
     - 1142
     - 1309
   * - startup
     - 5
     - 370
     - 209 (at the 100 ns step since undone)
   * - wake
     - 5
     - 317
     - 365
   * - tree, string and model faults
     - 15
     - about 2,320
     - 18 (the check, five faults)

The hold and wake benches ran longer than before although they take fewer time points, and one
hold run alone took 36 s early in this work and 45 s later on an idle machine, so the machine's own
speed varies by about a quarter between runs. The wall time is within the 1,800 s that CI aims at,
but the CPU time is not within 7,000 s. What remains is mostly code edges through the level
shifters (about 12 ms a time point for 500 points an edge) in every bench that moves the code, the
latch's 460 transistors at every time point of the sequence, and the 5 ns step that the settling
figures need. The candidates not taken here are: saving only the channel's nets in the sequence
(about a fifth of its time goes to storing the 3,953 inner nodes of the transistor models, but the
extracted cells' nets are named only at run time), shorter windows for the small steps of the
partial bench, and two clock pulses a line in the sequence where it gives three.
