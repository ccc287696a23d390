# tachy-column

tachy-column is a 3.3 V source-driver output channel for an automotive instrument-cluster TFT panel,
built at transistor level in IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim). It copies one tap of a 5-bit
resistor string onto a 4 kOhm / 40 pF data line and settles it within half of a 30 us line time on
about 10 uA. The channel is the lower half of a dot-inversion driver and spans 0.2 to 1.6 V. Its
buffer is a two-stage Miller amplifier whose class-A pull-up is boosted by a slew-sense detector
while the output rises, after "A High Slew-rate Two-stage Op-amp for TFT-LCD Driver ICs".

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
                                                  |     GATE, PUB
                                                  OUT ---> data line (4 kOhm, 40 pF)
```

Each block is one SPICE subcircuit in netlist/; tachy_channel joins bias, five level shifters, tree,
buffer and boost. The benches are plain ngspice decks in bench/.

## 2 Results

The figures in the following table come from one `signoff run signoff/channel.toml` on the schematic
at all five corners (tt, ss_cold, ff_hot, sf_cold, fs_hot). The tt column is the typical corner, and
the worst column gives the worst corner of that run. Offset and quiescent current are judged at tt
only, and the error model and the line latch are not built yet (signoff/pending).

| Row | Bench | tt | Worst (corner) | Limit |
|---|---|---|---|---|
| Rising step 0.2 to 1.6 V, within 20 mV | step | 5.95 us | 8.74 us (sf_cold) | 15 us (stretch 8 us) |
| Falling step 1.6 to 0.2 V, within 20 mV | step | 4.74 us | 7.67 us (sf_cold) | 15 us |
| Offset sigma, 50 mismatch samples | offset | 1.80 mV | | 4 mV (stretch 2.5 mV) |
| Phase margin, worst of 0.2, 0.9, 1.6 V | loop | 59.0 deg | 53.8 deg (fs_hot) | 50 deg |
| Quiescent current, string excluded | idle | 9.91 uA | | 12 uA |
| Pull-up held at 0.2 V over its idle value | hold | 1.04 | 1.04 (sf_cold) | 1.5 |
| Pull-up held at 1.6 V over its idle value | hold | 0.96 | 0.97 (fs_hot) | 1.5 |
| Missed steps of the code sequence | sequence | 0 | 0 | 0 |
| Worst span of the channel's nets less the supply | sequence | 0.047 V | 0.054 V (ff_hot) | 0.1 V |
| Pull-up after the rise over its idle value | step | 0.92 | 0.91 (sf_cold) | 0.8 to 1.25 |
| The same, 10 mismatch samples at ss_cold and sf_cold | step | | 0.910 (sf_cold) | 0.8 to 1.25 |
| Wake with IBIAS after VDD, line at 0 V | startup | 0 us | 0.13 us (sf_cold) | 15 us |
| First full-scale rise after that start | startup | 5.96 us | 8.79 us (sf_cold) | 15 us |
| Wrong codes 0 to 31 at the tree output | select | 0 | 0 | 0 |
| The same with VDD 3.6 V and VDDL 1.08 V, cold | select | | 0 (ss_cold, sf_cold) | 0 |
| Peak boosted pull-up current | step | 21.2 uA | | none |
| Detector trip to switch open | step | 123 ns | | none (design target 20 ns) |

A wake time of 0 means that the far end settled on leakage before IBIAS was complete. The far end
of the line and OUT through the code sequence at tt (sequence bench, schematic) are shown below.

![Code sequence at tt](doc/sequence_tt.png)

## 3 Use

The main job runs the whole channel through the code sequence at typical and plots the far end of
the line to doc/sequence_tt.png:

    make sequence

The tests run `signoff run` on every configuration in signoff/ and the tests of the project's own
measurement code:

    make test

The drawn tachy_buffer and tachy_boost are written from layout/draw.py to build/gds, with their
picture in doc/layout.png. signoff/buffer.toml and signoff/boost.toml judge each drawn block on its
own (DRC, LVS and one row each), and the channel's benches simulate their extracted netlists:

    make layout

![Drawn buffer and boost](doc/layout.png)

Both commands first install the Python packages of requirements.txt that are missing (`make
setup`). Each block's shortest bench is run at the crossings of the corners outside CI, and the
results are written to doc/crossings.rst:

    make crossings

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the IHP
SG13G2 kit in $PDK_ROOT. Only a SIGNOFF PASS verdict is signed off; SIGNOFF OPEN means that every
failure stands in signoff/pending.
