=========================
tachy-column datasheet
=========================

1 Function
==========

tachy-column is one output channel of a source driver for an automotive instrument-cluster TFT
panel, built at transistor level in IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim) on a 3.3 V supply. It
copies one tap of a shared 5-bit rppd resistor string onto a data line of 4 kOhm and 40 pF and
settles a full-scale step within half of a 30 us line time on about 10 uA. The channel is the lower
half of a dot-inversion driver and spans 0.2 to 1.6 V (45.2 mV a code).

A line latch in the kit's standard cells holds the code of the line, five level shifters lift it
from the 1.2 V logic supply to VDD, and a binary tree of 62 transmission gates selects the tap. The
buffer is a two-stage Miller amplifier with a PMOS input pair, a degenerated NMOS mirror load, an
NMOS common-source second stage and a class-A PMOS pull-up. While the output rises, a slew-sense
detector watches the second-stage gate (GATE). When GATE falls about 60 to 90 mV below its idle
level, the detector opens the PMOS switch that holds the pull-up's gate (PUB) on VBP, and a
coupling capacitor from GATE then drives PUB down, so that the pull-up briefly carries six to seven
times its idle current. While the detector is tripped it also adds a 2 uA slewing tail to the input
pair and bypasses the load's degeneration, so that the first stage can take the larger displacement
current of the Miller capacitor. A bias mirror, fed from the column's 1 uA reference, sets every
current.

::

   DIN[4:0], SEL, LOAD, CLK, RST_N (VDDL)        VDD (3.3 V)
          |
     tachy_latch --- D[4:0], DN[4:0] ---> tachy_levelshift x5 --- S[4:0], SN[4:0]
                                                                        |
   REFH --+ tachy_string --- T[31:0] -------------------------> tachy_tree --- VIN
   REFL --+   (shared by the column)                                    |
                                                                        v
   IBIAS --> tachy_bias --- VBP, VBPC, VBNC -------------------> tachy_buffer ===== tachy_boost
                                                                   |   GATE, PUB, DB, SW
                                                                   OUT ---> data line

2 Pins
======

The analog channel (tachy_channel) has the pins given in the following table. The line latch
(tachy_latch) sits on VDDL and drives D and DN.

.. list-table::
   :header-rows: 1
   :widths: 18 14 22 46

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDO
     - supply
     - VDD
     - source of the second stage's pull-up, joined to VDD outside the channel
   * - VSS
     - ground
     - 0 V
     -
   * - IBIAS
     - input
     - about VDD - 1.2 V
     - 1 uA drawn out of the pin by the column's reference
   * - D[4:0], DN[4:0]
     - input
     - VDDL logic
     - code and its complement from the latch's hold register
   * - T[31:0]
     - input
     - 0.2 to 1.6 V
     - taps of the column's string
   * - OUT
     - output
     - 0.2 to 1.6 V
     - data line drive
   * - CLK, RST_N, SEL, LOAD, DIN[4:0]
     - input
     - VDDL logic
     - latch: code bus clock, reset to code 0, this channel's sampling slot, line strobe, code

3 Operating conditions
======================

Every figure of this datasheet holds over the conditions in the following table. The five corners
of the sign-off combine them as tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ff_hot (3.6 V, 105 C),
sf_cold (3.0 V, -40 C) and fs_hot (3.6 V, 105 C), with the kit's resistor and capacitor corners set
against the MOS corner.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - VDD, VDDO
     - 3.0 to 3.6 V
     -
   * - VDDL
     - 1.08 to 1.32 V
     - 1.2 V at typical, moves 10% with VDD
   * - Junction temperature
     - -40 to 105 C
     -
   * - IBIAS
     - 1 uA sink
     - through 10 kOhm, shunted by 100 MOhm
   * - REFL, REFH
     - 0.2 V, 1.6012 V
     - through 20 Ohm each
   * - Data line
     - 4 kOhm, 40 pF
     - ten-section RC ladder
   * - Column load on T0, T15, T16, T31
     - 34 pF each
     - the other 479 channels of a column
   * - Code bus clock
     - 20 MHz
     - 50 ns period of the latch's flow constraints

4 Results
=========

The following table gives every row of the specification and of the project at its worst corner,
with the corner in parentheses. The figures come from the sign-off run of the clean-clone
``.ci/run`` of commit 39b831a, with the buffer and the boost simulated from their drawn and
extracted layouts, the other blocks from their schematics with estimated wire loads, and the
fixed-seed mismatch samples. The two start-up rows come from ``signoff sim signoff/channel.toml
startup`` at every corner on commit ca95fd1, because that CI run stepped the start-up bench up to 100 ns,
which the bench no longer does. The model column is the model bench of the same CI run, at every
corner on the extracted buffer and boost. The crossing rows are run at ff, -40 C, 3.0 V and at ss,
105 C, 3.0 V. Every corner crossing of the blocks' shortest benches is in doc/crossings.rst.

.. list-table::
   :header-rows: 1
   :widths: 36 18 16 12 18

   * - Row
     - Extracted
     - Model
     - Limit
     - Note
   * - Rising step 0.2 to 1.6 V within 20 mV, far end
     - 3.63 us (ff_hot)
     - 3.66 us (ff_hot)
     - 15 us
     - stretch 8 us met
   * - The same, 10 mismatch samples at sf_cold
     - 3.18 us
     -
     - 15 us
     - stretch 8 us met
   * - Falling step 1.6 to 0.2 V within 20 mV
     - 2.40 us (ff_hot)
     -
     - 15 us
     - target 4 us met
   * - Rise and fall at ff, -40 C, 3.0 V
     - 2.53 us, 1.66 us
     -
     - 15 us
     - project's rows
   * - Rise and fall at ss, 105 C, 3.0 V
     - 3.04 us, 2.18 us
     -
     - 15 us
     - project's rows
   * - Buffer offset sigma, 50 mismatch samples
     - 1.55 mV (tt)
     - 1.62 mV (tt)
     - 4 mV
     - stretch 2.5 mV met
   * - Phase margin in unity gain into the line
     - 57.8 deg (ff_hot)
     -
     - 50 deg
     - crossings 61.6 and 64.0 deg
   * - Phase margin with a detector tripped
     - 53.9 deg (ff_hot)
     -
     - 50 deg
     - project's row
   * - Quiescent current, string excluded
     - 11.06 uA (tt)
     -
     - 12 uA
     -
   * - Pull-up held at 0.2 V over its idle value
     - 1.045 (sf_cold)
     -
     - 1.5
     - 20 samples 1.035
   * - Pull-up held at 1.6 V over its idle value
     - 0.966 (fs_hot)
     -
     - 1.5
     - 20 samples 0.966
   * - Systematic error plus three offset sigmas, worst code
     -
     - 6.05 mV (ff_hot)
     - 22.6 mV
     -
   * - Model rise against the transistor step
     -
     - 31.5% (fs_hot)
     - 15%
     - unmet, section 11
   * - Missed steps of the code sequence through the latch
     - 0 (every corner)
     -
     - 0
     -
   * - Worst span of the channel's nets less the supply
     - 0.071 V (ss_cold)
     -
     - 0.1 V
     - project's row
   * - Boost switch openings during the rise
     - 1, also 20 samples
     -
     - exactly 1
     - project's row
   * - Fall detector trips on the fall and during the rise
     - 1 and 0
     -
     - 1 and 0
     - project's rows
   * - Detector trips before the first code edge, supplies and IBIAS standing from the
       operating point
     - 0, also 20 samples
     -
     - 0
     - project's row
   * - Pull-up after the rise over its idle value
     - 0.910 (sf_cold sample 1)
     -
     - 0.8 to 1.25
     - project's row
   * - Far-end overshoot, full-scale and half-scale rise
     - 22.8 mV, 41.1 mV (ff_hot)
     -
     - 45.2 mV
     - project's rows
   * - Switch openings and fall trips on 1-, 2- and 4-LSB steps
     - 1 at most
     -
     - 1 at most
     - project's rows
   * - Wake after IBIAS, line at 0 V, code 0 (VDD and VDDO ramped from 0 V in 5 us, IBIAS
       ramped on from 20 to 25 us, timed from 25 us)
     - 0.25 us (fs_hot)
     -
     - 15 us
     - project's row
   * - First full-scale rise after that start
     - 3.56 us (ff_hot)
     -
     - 15 us
     - project's row
   * - Pull-up after a wake from an open IBIAS pin
     - 1.00
     -
     - 0.8 to 1.25
     - project's row
   * - Wrong codes at the tree output, also VDD 3.6 V and VDDL 1.08 V
     - 0
     -
     - 0
     - project's row
   * - Wrong codes and shifter states of the static tap bench
     - 0
     -
     - 0
     - project's row
   * - Systematic error plus three offset sigmas, the model's accuracy part alone
     -
     - 5.83 mV (tt)
     - 22.6 mV
     - project's row
   * - Current of the sources that hold DB, SW and DF in the loop bench
     - 0.93 nA (ff_hot)
     -
     - 10 nA
     - project's row

The wake time is that of the start-up bench's own start. After a faster supply ramp the line can
start below code 0's level. Before IBIAS arrives the rise detector can stand tripped, with SW at
VDD, PUB above VBP and the pull-up off, and the switch then stays open until the 20 nA bleed has
pulled PUB down to VBP, so the wake lasts several microseconds at the cold corners. No bench of the
project times such a start. For the same reason the row on detector trips before the first code edge
holds for supplies and IBIAS that stand before the run, not through a power-up.

Offset sigma and quiescent current are judged at tt only. The model's offset sigma is
1.62 mV at tt against 1.55 mV from the 50 fixed-seed mismatch samples of the offset
bench. The model counts the kit's threshold and current-factor coefficients of each side of the
pair and of the degenerated load, and the rppd sheet mismatch of the degeneration, and it leaves
out the second stage and the mirror's output conductance. The rppd term reads the kit's 1.5% sheet
mismatch as a Pelgrom coefficient in percent micrometres, which is an estimate, and it adds under
0.05 mV. The same term sets the string's tap sigma in section 7.

5 Boost
=======

The boost acts once on every rising step of four LSB or more, and the fall detector once on every
falling step of four LSB or more. The far end, GATE, PUB, the switch gate SW, the fall detector's
output DF and the pull-up current run as follows on the full-scale steps at tt. The figures come from
a copy of the step bench's final schematic run at tt and ff_hot that also writes GATE, PUB, SW, DF
and the pull-up current (``signoff sim signoff/channel.toml step partial --schematic --samples 0``).

- After the code edge GATE falls from its idle 0.638 V, and the detector opens the switch 0.30 us
  after the edge (0.35 us at ff_hot). GATE then drives PUB down through the coupling capacitors,
  and the pull-up current rises from 7.4 uA to 35 uA while the slewing tail and the degeneration
  bypass let the first stage take the larger displacement current of Cc.
- The floor holds GATE at 0.435 V (0.274 V at ff_hot), about 0.2 V below its idle level, so the
  pull-up is not boosted further and GATE has little way back.
- The switch closes 2.33 us after the edge (2.38 us at ff_hot) with the far end still 66 mV (44 mV)
  short of its level, so the boost has ended before the output arrives. The far end then
  overshoots by 10.7 mV (21.2 mV) and settles within 20 mV at 2.71 us (3.45 us).
- On the fall GATE rises from its idle level, DF goes low 0.20 us after the edge and adds the
  slewing tail, and DF returns high 2.03 us after the edge (1.95 us at ff_hot) once the far end has
  passed its level by 8 mV (22 mV). The far end settles within 20 mV at 1.79 us (2.50 us).
- On the half-scale rise the pull-up peaks at 28 uA and the switch closes with the far end 26 mV
  (12 mV) short. Steps of one and two LSB trip neither detector, and steps of four LSB trip each
  once (pull-up peak 11.6 uA at tt).

The following table gives the rising and falling settling times with the boost and with a copy whose
detectors are both held off (``make boost-off`` on commit 01d0685, schematic, doc/boost.csv).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 14 16 16

   * - Corner
     - Rise, boost
     - Rise, held off
     - Speed-up
     - Fall, boost
     - Fall, held off
   * - tt
     - 2.71 us
     - 11.36 us
     - 4.20
     - 1.79 us
     - 4.47 us
   * - ss_cold
     - 2.92 us
     - 12.00 us
     - 4.11
     - 1.93 us
     - 4.90 us
   * - ff_hot
     - 3.45 us
     - 10.78 us
     - 3.12
     - 2.50 us
     - 4.06 us
   * - sf_cold
     - 2.83 us
     - 11.83 us
     - 4.19
     - 1.90 us
     - 4.84 us
   * - fs_hot
     - 2.58 us
     - 10.97 us
     - 4.26
     - 1.69 us
     - 4.12 us

6 Main curves
=============

The far-end rising step at every corner, with the boost and with the boost held off (make
boost-off, schematic), is shown below.

.. image:: step_corners.png

The model's rising step beside the extracted transistors' at every corner (bench model) is shown
below.

.. image:: model_rise.png

The far-end error of all 32 codes from the ideal level, and each code's error plus three sigmas
against the 22.6 mV limit (model, bench model), are shown below. The records, with INL and DNL, are
build/model/CORNER/linearity.csv.

.. image:: linearity.png

The deviation of 480 channels of a column from the column's mean at mid-scale (model, fixed seed,
bench model) is shown below. The records are build/model/CORNER/column.csv.

.. image:: column.png

The code sequence at tt through the line latch (make sequence, on the drawn and extracted buffer and
boost, five lines) is shown below, and its title names the commit it ran on.

.. image:: sequence_tt.png

The drawn buffer (left) and boost (right), from layout/draw.py, are shown below.

.. image:: layout.png

7 Accuracy and noise
====================

Each code's far-end level is taken from the tree output, with all 32 codes driven through the
level shifters and the tree as operating points, and from the buffer's DC transfer over 0.2 to
1.6 V, at every corner. Its error from the ideal level (0.2 V plus 45.2 mV a code) is the
systematic error. The following table gives the budget at the worst code and corner, from the
model bench of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term
     - Worst code and corner
     - Architecture budget
   * - Systematic DAC-plus-buffer error, worst code
     - 1.04 mV (code 0, sf_cold)
     - 5.0 mV and 3.0 mV
   * - Three offset sigmas with the string's three sigmas
     - 5.02 mV (code 0, sf_cold)
     - 7.0 mV
   * - error_mv, the sum at the worst code
     - 6.06 mV (sf_cold)
     - 22.6 mV limit
   * - Output noise, three times rms (estimate)
     - 0.24 mV (ff_hot)
     - 1.0 mV
   * - INL and DNL of the 32 far-end levels
     - 0.0002 LSB
     - none

The noise figure is an estimate. It comes from .noise of the whole channel with code 15 held,
integrated at the far end from 10 Hz to 100 MHz. ngspice has no periodic noise analysis, so noise
that the latch's clock or the shifters' edges fold into the band is not in it. The tree gives 7.1
to 12.0 uV rms, nearly all of it from the ten conducting gates of the held code, and the string's
31 rppd segments give 5.3 to 7.9 uV rms. The model checks that each conducting gate and each
segment gives positive noise and that no device gives negative noise.

8 Device stress
===============

The kit rates its hv MOS for 3.3 V. At the 3.6 V corners every device whose gate swings from rail
to rail sees more than that. The following table gives the worst gate-source, gate-drain or
drain-source voltage of each group, from the sequence bench at ff_hot and fs_hot (make
stress-table, schematic, doc/stress.csv).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 16 38

   * - Group
     - MOS
     - Above rating
     - Worst terminal pair
     - Devices
   * - Level shifters
     - 120
     - 115
     - 3.66 V (ff_hot)
     - cross-coupled loads XP1 and XP2, pull-downs, output chains
   * - Tree
     - 124
     - 43
     - 3.55 V (ff_hot)
     - gate to source or drain of the transmission gates; drain to source stays under 1.0 V
   * - Buffer
     - 15
     - 3
     - 3.60 V (fs_hot)
     - XMBA and XMBB (VGS while tripped), XMU (VDS 3.42 V at a 0.2 V output)
   * - Boost
     - 18
     - 6
     - 3.60 V (fs_hot)
     - inverters XMI1N, XMI1P, XMI2N, XMI2P, bleed switch XMBLS, cascode XMSC (VDS 3.40 V)
   * - Bias
     - 6
     - 0
     - 2.56 V (ff_hot)
     -
   * - Line latch, lv cells at VDDL (1.2 V rating)
     - 460
     - 460
     - 1.52 V (fs_hot)
     - every device at VDDL of 1.32 V; internal nodes of the flip-flops reach 1.52 V

The worst span of any two of the channel's nets stays within the supply plus 0.071 V at every
corner on the extracted core (device_stress), so no node is kicked far beyond the rails. XMBA and
XMBB (degeneration bypass, gate on SW) see the full supply across their gate while the detector is
tripped. XMTE (slewing-tail enable, gate on DB) sees 2.75 V at most, because its source sits a
saturation voltage below VDD. The level shifters' cross-coupled loads, the tree's gates and the
boost's inverters see the full supply in every line, for as long as the supply stands at 3.6 V.

9 Line latch
============

The line latch (rtl/tachy_latch.sv) holds this channel's code for the line. On a rising CLK with
SEL high the sample register takes DIN, and on a rising CLK with LOAD high the hold register takes
the sample register. RST_N clears both to code 0. D is the hold register and DN its complement,
from the flip-flops' Q and Q_N. The latch is synthesised onto the kit's standard cells (ten
sg13g2_dfrbp_1 and ten sg13g2_mux2_1) and, in the sequence bench, simulated as their transistors
at VDDL with the code bus clocked at 20 MHz through 1 kOhm.

The sequence bench and the stock flow synthesise the latch separately, from the same source and
with the same cells avoided. The flip-flops without Q_N (sg13g2_dfrbpq_1 and sg13g2_dfrbpq_2) are
named once, in the flow's DONT_USE_CELLS, and netlist/latch_cells.py reads that list for its own
mapping, because a DN taken from an inverter after Q lags D by a gate delay and kicks a shifter's
core node below VSS. The flow bench checks its final netlist for the avoided cells and traces each
DN bit through the output buffers to the Q_N of the flip-flop that drives the D bit of the same
number. The flow's netlist differs from the sequence's by the buffers and the clock tree that the
flow inserts.

The following table gives the latch's rows, from the logic bench of the sign-off run and one
``signoff sim signoff/channel.toml flow --corner tt`` with the cells avoided.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Row
     - Bench
     - Result
     - Limit
   * - Mismatches of D and DN against the reference model
     - logic
     - 0
     - 0
   * - Checks with D or DN unknown after reset
     - logic
     - 0
     - 0
   * - Detailed-route violations of the stock flow
     - flow
     - 0
     - 0
   * - Worst setup slack at the slow corner, 5% derate
     - flow
     - 29.02 ns
     - 0 ns at least
   * - Worst hold slack at the fast corner, 5% derate
     - flow
     - 0.106 ns
     - 0 ns at least
   * - Cells of the final netlist that both syntheses avoid
     - flow
     - 0
     - 0
   * - DN bits from the Q_N of their D bit's flip-flop
     - flow
     - 5
     - exactly 5

The planted logic fault (the hold register loading on SEL) is caught by latch_bench.


10 Changes from the 5.5 V original
==================================

The buffer adapts the slew-sense boosted two-stage amplifier of "A High Slew-rate Two-stage Op-amp
for TFT-LCD Driver ICs", which works from 5.5 V on 2.7 to 3.3 uA, slews 0.46 V/us upward into the
same 4 kOhm and 40 pF, and has 37 degrees of phase margin. Four things were changed for a 3.3 V
supply and an automotive temperature range, as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 38 44

   * - Item
     - Change
     - Reason
   * - Input range
     - 0.2 to 1.6 V with a PMOS input pair whose n-well is tied to VDD, and a single long-L tail
     - At 3.0 V and -40 C a PMOS pair leaves 0.37 V for its tail at 1.6 V, too little for a
       cascode. The pair's drains sit at the load's gate voltage, so the bottom of the range is
       set by VGS of the load against 0.2 V plus the pair's raised threshold. The upper half of a
       dot-inversion driver takes the range above with an NMOS pair.
   * - Detector trip point
     - Set by a current ratio: a starved PMOS source of 1/4 of the copy's idle current against a
       copy of one third of the second-stage NMOS, same L. It trips 64 to 92 mV below GATE's idle
       level on the drawn boost
     - An inverter's skew moves with process and temperature by more than the GATE travel that is
       left at 3.3 V. A copy of the second stage tracks it, so a held output at 0.2 or 1.6 V never
       trips it (false-boost ratios 0.95 to 1.05 over every corner and mismatch sample)
   * - Coupling ratio
     - A 0.12 pF cap_cmim from GATE to PUB, a small switch, and a pull-up that idles in moderate
       inversion. The model's forced run measures 0.81 to 0.88 on the drawn boost
     - GATE has only about 0.25 V of travel after the trip at ff_hot. With the pull-up in moderate
       inversion a PUB kick of 0.15 to 0.2 V gives six to seven times the idle current
   * - Compensation
     - Cc of 3 pF (cap_cmim) with a 30 kOhm rppd nulling resistor whose zero sits near the line's
       pole; a slewing tail and a degeneration bypass while the detector is tripped
     - 53 degrees or more of phase margin into the line at every corner on the drawn core,
       against 37 degrees in the original. The slewing tail lets the first stage follow the
       boosted pull-up, so the boost opens once a step

11 Unmet and stretch rows
=========================

Three rows are unmet at one corner each and stand in signoff/pending. Each compares the model's
settling time with the transistors' at a corner where the far end's overshoot, in both, lies within
3 mV of the 20 mV settling band, so one settles on its first entry and the other only after the
overshoot decays. The following table gives them, from the model bench of one ``signoff sim
signoff/channel.toml model`` at the five corners on the extracted buffer and boost (design notes
17 and 18).

.. list-table::
   :header-rows: 1

   * - Row
     - Worst (corner)
     - Other corners
     - Limit
   * - Model rise against the transistor step (locked)
     - 31.5% (fs_hot)
     - 0.61 to 0.88%
     - 15%
   * - Model fall against the transistor fall (project's row)
     - 26.4% (fs_hot)
     - 1.5 to 3.8%
     - 15%
   * - Model half-scale rise against the transistors (project's row)
     - 37.8% (sf_cold)
     - 0.57 to 1.87%
     - 15%

Both stretch rows are met: rising settling is 3.63 us at worst on the extracted core (3.17 us over
the mismatch samples at sf_cold) against 8 us, and offset sigma is 1.55 mV against 2.5 mV. The fall
settles within 2.40 us at every corner, against its 4 us target. One design target is missed and
gates no row: the detector opens the switch 112 to 134 ns after its trip against 20 ns (design notes
2). The lv devices of the line latch run at VDDL up to 1.32 V, 10% above their 1.2 V rating, as the
corners of the specification require.
