==========================
tachy-column design notes
==========================

Each failure met in the design is kept here with its cause and fix. A note is also the record of an
attempt at a missed limit.

1 Degeneration floors GATE during the boost
===========================================

Seen in a scratch run of bias, buffer and boost at tt. During upward slew the mirror output sinks the
whole 2 uA tail current through its 100 kOhm degeneration resistor, so GATE stops near 0.41 V
instead of falling towards VSS. Only 0.23 V of travel is left, of which the trip offset takes about
0.1 V, and the boosted pull-up reaches 13.4 uA instead of 26 uA. The rising step still settles in
7.0 us at tt (step bench, schematic). Fix not yet taken: raise the quiescent GATE level or lower the
degeneration.

2 Detector switch is slow
=========================

The step bench at tt gives 107 ns from the detector's trip to the switch opening, against a design
target of 20 ns. The starved 0.25 uA charges the detector output through the first inverter's
threshold. The pull-up still re-arms at tt (rearm_ratio 0.92). Fix not yet taken: a smaller first
inverter and a lower cascode drain capacitance.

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
