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

The following table gives each row at its worst corner over the five corners (tt, ss_cold,
ff_hot, sf_cold, fs_hot). The schematic column comes from one `signoff sim signoff/channel.toml step
hold loop idle offset startup select wake --schematic --samples 0` and, for the sequence, from `make
sequence` at tt. The extracted and model columns come from the `signoff run signoff/channel.toml`
of `make test`, in which the buffer and the boost are simulated from their drawn and extracted
layouts, the other blocks from their schematics and the latch from its standard-cell netlist, with
the mismatch samples. The model bench there failed at tt and ff_hot on a singular first operating
point that gmin stepping had already recovered; those two corners come from one `signoff sim
signoff/channel.toml model --corner tt,ff_hot` after the model was mended. The quiescent current
comes from one `signoff sim signoff/channel.toml idle --corner tt`, with and without `--schematic`,
after the idle bench was given back its code drives. The datasheet gives every row with its runs.

| Row | Schematic | Extracted | Model | Limit |
|---|---|---|---|---|
| Rising step 0.2 to 1.6 V, within 20 mV | 3.03 us (ff_hot) | 3.81 us (sf_cold) | 3.84 us (sf_cold) | 15 us (stretch 8 us) |
| The same, 10 mismatch samples at sf_cold | | 4.19 us | | 15 us (stretch 8 us) |
| Falling step 1.6 to 0.2 V, within 20 mV | 7.67 us (sf_cold) | 7.68 us (sf_cold) | | 15 us |
| Offset sigma, 50 mismatch samples, tt | | 1.49 mV | 1.63 mV | 4 mV (stretch 2.5 mV) |
| Phase margin, worst of 0.2, 0.9, 1.6 V | 53.9 deg (fs_hot) | 53.3 deg (fs_hot) | | 50 deg |
| Quiescent current, string excluded, tt | 10.16 uA | 10.16 uA | | 12 uA |
| Pull-up held at 0.2 V and 1.6 V over its idle value | 1.045, 0.966 | 1.045, 0.966 | | 1.5 |
| Systematic error plus three offset sigmas, worst code | | | 6.06 mV (sf_cold) | 22.6 mV |
| Model rise against the extracted step | | | 1.4% (ss_cold) | 15% |
| Missed steps of the code sequence through the latch | 0 (tt) | 0 | | 0 |
| Worst span of the channel's nets less the supply | 0.062 V (tt) | 0.071 V (ss_cold) | | 0.1 V |
| Switch openings during the rise | 1 | 1 (20 samples too) | 1 | exactly 1 |
| Pull-up after the rise over its idle value | 0.91 (sf_cold) | 0.91 (sf_cold) | | 0.8 to 1.25 |
| Wake with IBIAS after VDD, then the first rise | 0.11 us, 3.04 us | 0.13 us, 3.14 us | | 15 us |
| Pull-up after a wake from an open IBIAS pin | 1.00 | 1.00 | | 0.8 to 1.25 |
| Wrong codes at the tree output, also at VDD 3.6 V, VDDL 1.08 V | 0 | 0 | | 0 |
| Far-end overshoot of the rise | 57 mV (ff_hot) | 74 mV (ff_hot) | | none |
| Detector trip to switch open | 133 ns (sf_cold) | 201 ns (sf_cold) | | none (target 20 ns) |

The drawn blocks also pass their own configurations (signoff/buffer.toml and signoff/boost.toml,
DRC, LVS and one row at every corner): the buffer alone has 54.3 degrees of phase margin or more,
and the detector trips 64 to 92 mV below its idle GATE level. The line latch has no mismatch
against its reference model and no unknown output after reset (logic bench), and the stock flow
routes it with no violation, with 29.03 ns of setup slack at the slow corner and 0.096 ns of hold
slack at the fast corner, both with a 5% derate (flow bench). The four planted faults are a Miller
capacitor typo in the netlist and the layout script (phase_margin), two swapped leaf taps of the
tree (select_codes), a string segment typed ten times too long (error_budget) and a hold register
enabled by SEL (latch_bench).

The speed of the boost is judged against a copy with both detectors held off (make boost-off, step
bench, schematic). The following table gives the rising and falling settling times of both and the
rise's speed-up, from doc/boost.csv.

| Corner | Rise, boost | Rise, held off | Speed-up | Fall, boost | Fall, held off |
|---|---|---|---|---|---|
| tt | 2.71 us | 11.36 us | 4.20 | 1.79 us | 4.47 us |
| ss_cold | 2.92 us | 12.00 us | 4.10 | 1.93 us | 4.90 us |
| ff_hot | 3.45 us | 10.78 us | 3.12 | 2.50 us | 4.06 us |
| sf_cold | 2.83 us | 11.83 us | 4.18 | 1.90 us | 4.84 us |
| fs_hot | 2.58 us | 10.97 us | 4.26 | 1.69 us | 4.12 us |

The far end at every corner with and without the boost (make boost-off) is shown below.

![Rising step at every corner](doc/step_corners.png)

The model's rise beside the extracted transistors' at every corner (bench model) is shown below.

![Model against transistors](doc/model_rise.png)

The far end and OUT through the code sequence at tt, driven through the line latch (make sequence,
schematic), are shown below.

![Code sequence at tt](doc/sequence_tt.png)

The drawn buffer (left) and boost (right), from layout/draw.py, are shown below.

![Drawn buffer and boost](doc/layout.png)

## 3 Use

The main job runs the whole channel, driven through the line latch, through the code sequence at
typical on the schematic and plots the far end of the line to doc/sequence_tt.png:

    make sequence

The tests draw the buffer and the boost, run the tests of the project's own measurement code, and
run `signoff run` on every configuration in signoff/:

    make test

Both commands first install the Python packages of requirements.txt that are missing (`make
setup`). The following targets are run outside CI and their results are committed:

| Target | Result |
|---|---|
| `make layout` | build/gds and doc/layout.png |
| `make boost-off` | doc/boost.csv, rise and fall with and without the boost at every corner |
| `make crossings` | doc/crossings.rst, each block's shortest bench, the loops and the step at the crossings of the corners |
| `make stress-table` | doc/stress.csv, every MOS's worst terminal voltages at ff_hot and fs_hot |
| `make model-figures` | doc/model_rise.png, doc/linearity.png and doc/column.png from build/model |
| `make logic`, `make flow` | the latch's testbench and its stock OpenROAD flow alone |

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the IHP
SG13G2 kit in $PDK_ROOT. Only a SIGNOFF PASS verdict is signed off; SIGNOFF OPEN means that every
failure stands in signoff/pending.
