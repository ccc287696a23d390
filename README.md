# tachy-column

tachy-column is a 3.3 V source-driver output channel for an automotive instrument-cluster TFT panel,
built at transistor level in IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim). It copies one tap of a 5-bit
resistor string onto a 4 kOhm / 40 pF data line and settles it within half of a 30 us line time on
about 10 uA. The channel is the lower half of a dot-inversion driver and spans 0.2 to 1.6 V. Its
buffer is a two-stage Miller amplifier whose class-A pull-up is boosted by a slew-sense detector
while the output rises, after "A High Slew-rate Two-stage Op-amp for TFT-LCD Driver ICs". While the
detector is tripped it also adds a slewing tail to the input pair and bypasses the load's
degeneration, so the first stage can take the larger displacement current of the Miller capacitor.

## 1 Block diagram

```
 D[4:0], DN[4:0] (VDDL)                       VDD (3.3 V)
        |
   tachy_levelshift x5 --- S[4:0], SN[4:0] ---------+
                                                    v
 REFH --+ tachy_string --- T[31:0] ----------> tachy_tree --- VIN
 REFL --+   (shared by the column)                    |
                                                      v
 IBIAS --> tachy_bias --- VBP, VBPC, VBNC ---> tachy_buffer ===== tachy_boost
                                                  |     GATE, PUB, DB, SW
                                                  OUT ---> data line (4 kOhm, 40 pF)
```

Each block is one SPICE subcircuit in netlist/; tachy_channel joins bias, five level shifters, tree,
buffer and boost. The buffer and the boost are also drawn (layout/draw.py). The benches are plain
ngspice decks in bench/.

## 2 Results

The following table gives each row at typical and at its worst corner, from two runs at all five
corners (tt, ss_cold, ff_hot, sf_cold, fs_hot). The schematic columns come from one `signoff sim
signoff/channel.toml step hold loop idle offset startup select wake sequence --schematic --samples
0`, with every block as its schematic. The extracted columns come from one `signoff run
signoff/channel.toml`, in which the buffer and the boost are simulated from their drawn and
extracted layouts and the other blocks from their schematics; it also ran the mismatch samples.
Offset and quiescent current are judged at tt only. The error model is not built yet, and every
open item stands in signoff/pending.

| Row | Bench | Schematic tt | Schematic worst | Extracted tt | Extracted worst | Limit |
|---|---|---|---|---|---|---|
| Rising step 0.2 to 1.6 V, within 20 mV | step | 2.95 us | 3.03 us (ff_hot) | 3.12 us | 3.88 us (sf_cold) | 15 us (stretch 8 us) |
| The same, 10 mismatch samples at sf_cold | step | | | | 4.15 us | 15 us (stretch 8 us) |
| Falling step 1.6 to 0.2 V, within 20 mV | step | 4.75 us | 7.67 us (sf_cold) | 4.75 us | 7.68 us (sf_cold) | 15 us |
| Offset sigma, 50 mismatch samples | offset | | | 1.49 mV | | 4 mV (stretch 2.5 mV) |
| Phase margin, worst of 0.2, 0.9, 1.6 V | loop | 59.1 deg | 54.0 deg (fs_hot) | 58.6 deg | 53.3 deg (fs_hot) | 50 deg |
| Quiescent current, string excluded | idle | 10.16 uA | | 10.16 uA | | 12 uA |
| Pull-up held at 0.2 V over its idle value | hold | 1.04 | 1.04 (sf_cold) | 1.04 | 1.04 (sf_cold) | 1.5 |
| Pull-up held at 1.6 V over its idle value | hold | 0.96 | 0.97 (fs_hot) | 0.96 | 0.97 (fs_hot) | 1.5 |
| The same two, 10 mismatch samples at ff_hot and fs_hot | hold | | | | 1.035, 0.967 | 1.5 |
| Missed steps of the code sequence | sequence | 0 | 0 | 0 | 0 | 0 |
| Worst span of the channel's nets less the supply | sequence | 0.051 V | 0.053 V (fs_hot) | 0.126 V | 0.136 V (ss_cold) | 0.1 V, missed, pending |
| Switch openings during the rise | step | 1 | 1 | 1 | 1 (20 samples too) | exactly 1 |
| Pull-up after the rise over its idle value | step | 0.92 | 0.91 (sf_cold) | 0.92 | 0.91 (sf_cold) | 0.8 to 1.25 |
| The same, 10 mismatch samples at ss_cold and sf_cold | step | | | | 0.910 (sf_cold) | 0.8 to 1.25 |
| Wake with IBIAS after VDD, line at 0 V | startup | 0 us | 0.11 us (sf_cold) | 0 us | 0.13 us (sf_cold) | 15 us |
| First full-scale rise after that start | startup | 2.94 us | 3.04 us (ff_hot) | 3.09 us | 3.60 us (sf_cold) | 15 us |
| Pull-up after a wake from an open IBIAS pin | wake | 1.00 | 1.00 | 1.00 | 1.00 | 0.8 to 1.25 |
| Wrong codes 0 to 31 at the tree output | select | 0 | 0 | 0 | 0 | 0 |
| The same with VDD 3.6 V and VDDL 1.08 V, cold | select | | 0 (ss_cold, sf_cold) | | 0 (ss_cold, sf_cold) | 0 |
| Rising slew of the far end, 10 to 90% | step | 1.01 V/us | 0.83 V/us (sf_cold) | 0.98 V/us | 0.78 V/us (sf_cold) | none |
| Far-end overshoot of the rise | step | 29 mV | 57 mV (ff_hot) | 53 mV | 79 mV (ff_hot) | none |
| Peak boosted pull-up current | step | 48.3 uA | | 48.6 uA | | none |
| Detector trip to switch open | step | 81 ns | 133 ns (sf_cold) | 125 ns | 201 ns (sf_cold) | none (design target 20 ns) |

A wake time of 0 means that the far end settled on leakage before IBIAS was complete. The worst
span of the channel's nets misses its row of the project's own on the extracted core only, where
the bleed's bottom node in the drawn boost is taken below VSS (signoff/pending). The drawn blocks
also pass their own configurations (signoff/buffer.toml and signoff/boost.toml, DRC, LVS and one
row at every corner): the buffer alone has 54.3 degrees of phase margin or more, and the detector
trips 62 to 92 mV below its idle GATE level.

The speed of the boost is judged against a copy with the detector held off (make boost-off, step
bench, schematic). The following table gives the rising settling time of both and the speed-up,
from doc/boost.csv.

| Corner | With the boost | Boost held off | Speed-up |
|---|---|---|---|
| tt | 2.95 us | 11.44 us | 3.88 |
| ss_cold | 2.19 us | 12.19 us | 5.57 |
| ff_hot | 3.03 us | 10.75 us | 3.54 |
| sf_cold | 2.78 us | 11.34 us | 4.08 |
| fs_hot | 2.77 us | 10.61 us | 3.83 |

The far end of the line and OUT through the code sequence at tt (sequence bench, schematic) are
shown below.

![Code sequence at tt](doc/sequence_tt.png)

The drawn buffer (left) and boost (right), from layout/draw.py, are shown below.

![Drawn buffer and boost](doc/layout.png)

The line latch (rtl/tachy_latch.sv) is judged by two command benches. The logic bench runs a
self-checking Icarus testbench (bench/logic) against a reference model of its own, from an unknown
start through reset, directed codes and 5000 fixed-seed random cycles with resets among them. The
flow bench takes the latch through the kit's stock OpenROAD flow (flow/) with a 50 ns clock, the
20 MHz code bus of a 480-channel column, and times it at the slow and fast Liberty corners with a
5% derate. The following table gives their figures from one `signoff sim` of each bench.

| Row | Bench | Result | Limit |
|---|---|---|---|
| Mismatches of D and DN against the reference model | logic | 0 | 0 |
| Checks with D or DN unknown after reset | logic | 0 | 0 |
| Detailed-route violations | flow | 0 | 0 |
| Worst setup slack at the slow corner | flow | 29.03 ns | 0 ns at least |
| Worst hold slack at the fast corner | flow | 0.096 ns | 0 ns at least |

The flow takes about 40 s on two cores (`make flow`), and the logic bench about 1 s (`make logic`).

## 3 Use

The main job runs the whole channel through the code sequence at typical on the schematic and plots
the far end of the line to doc/sequence_tt.png:

    make sequence

The tests draw the buffer and the boost, run the tests of the project's own measurement code, and
run `signoff run` on every configuration in signoff/:

    make test

Both commands first install the Python packages of requirements.txt that are missing (`make
setup`). The following targets are run outside CI and their results are committed:

| Target | Result |
|---|---|
| `make layout` | build/gds and doc/layout.png |
| `make boost-off` | doc/boost.csv, rise with and without the boost at every corner |
| `make crossings` | doc/crossings.rst, each block's shortest bench at the crossings of the corners |

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the IHP
SG13G2 kit in $PDK_ROOT. Only a SIGNOFF PASS verdict is signed off; SIGNOFF OPEN means that every
failure stands in signoff/pending.
