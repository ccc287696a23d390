# tachy-column

tachy-column is a 3.3 V source-driver output channel for an automotive instrument-cluster TFT panel,
built at transistor level in IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim). It copies one tap of a 5-bit
resistor string onto a 4 kOhm / 40 pF data line and settles it within half of a 30 us line time on
about 10 uA. The channel is the lower half of a dot-inversion driver and spans 0.2 to 1.6 V. Its
buffer is a two-stage Miller amplifier whose class-A pull-up is boosted by a slew-sense detector
while the output rises, after "A High Slew-rate Two-stage Op-amp for TFT-LCD Driver ICs". While the
detector is tripped it also adds a slewing tail to the input pair and bypasses the load's
degeneration, so the first stage can take the larger displacement current of the Miller capacitor,
and a floor holds GATE about 0.2 V below its idle level, so the boost ends as the output arrives.
A second detector, its mirror, adds the same slewing tail while GATE stands above its idle level,
so the fall is boosted too. Every bias current is built from copies of one mirror unit and is a
fixed ratio of the column's reference.

## 1 Block diagram

```
 DIN[4:0], SEL, LOAD, CLK, RST_N (VDDL)          VDD (3.3 V)
        |
   tachy_latch --- D[4:0], DN[4:0] ---> tachy_levelshift x5 --- S[4:0], SN[4:0]
                                                                     |
 REFH --+ tachy_string --- T[31:0] ------------------------> tachy_tree --- VIN
 REFL --+   (shared by the column)                                   |
                                                                     v
 IBIAS --> tachy_bias --- VBP, VBPC, VBNC -----------------> tachy_buffer ===== tachy_boost
                                                                |     GATE, PUB, DB, SW, DF
                                                                OUT ---> data line (4 kOhm, 40 pF)
```

Each analog block is one SPICE subcircuit in netlist/; tachy_channel joins bias, five level
shifters, tree, buffer and boost, and tachy_wires holds the estimated routes between the two drawn
cells. The buffer and the boost are also drawn (layout/draw.py). The line
latch is SystemVerilog (rtl/tachy_latch.sv), synthesised onto the kit's standard cells by
netlist/latch_cells.py for the sequence bench and taken through the kit's stock OpenROAD flow by
flow/run.sh. The error and settling model is in model/. The benches are plain ngspice decks in
bench/. The datasheet is doc/datasheet.rst.

## 2 Results

The following table gives the rows that the tracking bias, the boosted fall and the release of the
rise changed, each at its worst over the five corners (tt, ss_cold, ff_hot, sf_cold, fs_hot), on
the drawn and extracted buffer and boost. The first column comes from the sign-off run of the
clean-clone `.ci/run` of commit 39b831a. The second comes from `make crossings`, which runs the
blocks' shortest benches and the step at nine crossings of the corners, ss_cold among them; its
record, doc/crossings.rst, names the commit and that every input of its run is unchanged there. Every row of the specification and of the project is
given in the datasheet (section 4). Three rows are unmet at one corner each and are listed in
signoff/pending: the model's rise, fall and half-scale settling against the transistors' miss 15%
at fs_hot (31.5% and 26.4%) and sf_cold (37.9%), where the overshoot of both lies within 3 mV of
the 20 mV settling band (datasheet section 11).

| Row | Five corners (CI) | Crossings | Limit |
|---|---|---|---|
| Rising step 0.2 to 1.6 V, within 20 mV | 3.63 us (ff_hot) | 3.57 us (ff, 105 C, 3.0 V) | 15 us (stretch 8 us) |
| Falling step 1.6 to 0.2 V, within 20 mV | 2.40 us (ff_hot) | 2.47 us (ff, 105 C, 3.0 V) | 15 us (target 4 us) |
| Phase margin, worst of 0.2, 0.9, 1.6 V | 57.8 deg (ff_hot) | 57.4 deg (ff, 105 C, 3.0 V) | 50 deg |
| Phase margin, rise tripped or fall tripped | 53.9 deg (ff_hot) | 53.3 deg (ff, 105 C, 3.0 V) | 50 deg |
| Far-end overshoot, full-scale rise | 22.8 mV (ff_hot) | 21.2 mV (ff, 105 C, 3.0 V) | 45.2 mV |
| Far-end overshoot, half-scale rise | 41.1 mV (ff_hot) | | 45.2 mV |
| Switch openings on 1-, 2- and 4-LSB rises | 0, 0, 1 | | 1 at most |
| Fall detector trips on a fall, during a rise, on 1-, 2-, 4-LSB falls | 1, 0, (0, 0, 1) | | 1, 0, 1 at most |
| Quiescent current, string excluded, tt | 11.06 uA | 11.41 uA (sf, -40 C, 3.6 V) | 12 uA |
| Pull-up held at 0.2 V and 1.6 V over its idle value | 1.045 (sf_cold), 0.966 (fs_hot) | 1.045 (sf, -40 C, 3.6 V), 0.965 (ff, 105 C, wcs passives) | 1.5 |
| Pull-up after the rise over its idle value | 0.912 (sf_cold) | 0.912 (ff, -40 C, 3.0 V) | 0.8 to 1.25 |
| Fall detector trip above idle GATE (drawn boost alone) | 36.9 to 46.6 mV | | 30 to 80 mV |

The drawn blocks also pass their own configurations (signoff/buffer.toml and signoff/boost.toml,
DRC, LVS and one row at every corner): the buffer alone has 59.6 degrees of phase margin or more,
and the detector trips 61.9 to 92.2 mV below its idle GATE level (CI run of commit 39b831a). The line latch has no mismatch
against its reference model and no unknown output after reset (logic bench), and the stock flow
routes it with no violation, with 29.02 ns of setup slack at the slow corner and 0.106 ns of hold
slack at the fast corner, both with a 5% derate (flow bench). The planted faults of the channel are
a Miller capacitor typo in the netlist and the layout script (phase_margin), two swapped leaf taps
of the tree (tap_codes, the static tap bench), a string segment typed ten times too long (tap_codes,
and accuracy_budget, the model's accuracy part run alone) and a hold register enabled by SEL
(latch_bench). The buffer's own configuration plants a dropped gate wire of the input pair in its
layout (LVS).

The speed of the boost is judged against a copy with both detectors held off (make boost-off on
commit 01d0685, step bench, schematic). The following table gives the rising and falling settling times of both and the
rise's speed-up, from doc/boost.csv.

| Corner | Rise, boost | Rise, held off | Speed-up | Fall, boost | Fall, held off |
|---|---|---|---|---|---|
| tt | 2.71 us | 11.36 us | 4.20 | 1.79 us | 4.47 us |
| ss_cold | 2.92 us | 12.00 us | 4.11 | 1.93 us | 4.90 us |
| ff_hot | 3.45 us | 10.78 us | 3.12 | 2.50 us | 4.06 us |
| sf_cold | 2.83 us | 11.83 us | 4.19 | 1.90 us | 4.84 us |
| fs_hot | 2.58 us | 10.97 us | 4.26 | 1.69 us | 4.12 us |

The far end at every corner with and without the boost (make boost-off) is shown below.

![Rising step at every corner](doc/step_corners.png)

The model's rise beside the extracted transistors' at every corner (bench model) is shown below.

![Model against transistors](doc/model_rise.png)

The far end and OUT through the code sequence at tt, driven through the line latch, are shown
below. The plot comes from the main job (`make sequence`) on the drawn and extracted buffer and
boost, and its title names the commit it ran on. The sequence holds five lines: power-up at code 0,
the full-scale rise and fall, the half-scale rise and the carry fall from code 16 to 15.

![Code sequence at tt](doc/sequence_tt.png)

The drawn buffer (left) and boost (right), from layout/draw.py, are shown below.

![Drawn buffer and boost](doc/layout.png)

## 3 Use

The main job runs the whole channel, driven through the line latch, through the code sequence at
typical on the drawn and extracted buffer and boost and plots the far end of the line to
doc/sequence_tt.png (SEQUENCE_PLOT names another file; CI writes build/sequence_tt.png):

    make sequence

The tests draw the buffer and the boost, run the tests of the project's own measurement code, and
run `signoff run` on every configuration in signoff/:

    make test

The tests also measure the space beside wide metal lines of both drawn cells (the kit's M1.e, M1.f,
Mn.e and Mn.f values, Metal1 to Metal5) with layout/wide_space.py, because the sign-off's DRC run
does not report a space under 0.24 um between two separate Metal2 lines that are both 0.4 um wide.
Both cells meet them. The check's own cases are planted geometry
(tests/cases/wide_space/cases.toml) and a planted layout bug, a patch applied to a copy of the
layout script.

Both commands first install the Python packages of requirements.txt that are missing (`make
setup`). CI (`.ci/run`) runs the main job beside the tests, leaves the committed plots as they are,
and prints its elapsed time and the CPU seconds of every process it waited for. The following targets are run outside CI and their results are committed:

| Target | Result |
|---|---|
| `make layout` | build/gds, the drawn buffer and boost |
| `make picture` | doc/layout.png from build/gds |
| `make boost-off` | doc/boost.csv, rise and fall with and without the boost at every corner |
| `make crossings` | doc/crossings.rst from the report of `signoff run bench/crossings.toml`, each block's shortest bench, the loops and the step at nine crossings of the corners |
| `make half-fall` | doc/half_fall.txt, the half-scale fall (code 0 to 16 and back) at every corner, a record that no row reads |
| `make stress-table` | doc/stress.csv, every MOS's worst terminal voltages at ff_hot and fs_hot |
| `make model-figures` | doc/model_rise.png, doc/linearity.png and doc/column.png from build/model |
| `make logic`, `make flow` | the latch's testbench and its stock OpenROAD flow alone |

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the IHP
SG13G2 kit in $PDK_ROOT. Only a SIGNOFF PASS verdict is signed off; SIGNOFF OPEN means that every
failure stands in signoff/pending.
