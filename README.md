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

The figures in the following table come from `signoff sim signoff/channel.toml BENCH --corner tt` on
the schematic at the typical corner (tt, 3.3 V, 27 C). The other corners are not closed yet and stand
in signoff/pending.

| Row | Bench | Figure at tt | Limit |
|---|---|---|---|
| Rising step 0.2 to 1.6 V, within 20 mV | step | 7.02 us | 15 us (stretch 8 us) |
| Falling step 1.6 to 0.2 V, within 20 mV | step | 4.74 us | 15 us |
| Offset sigma, 50 mismatch samples | offset | 1.80 mV | 4 mV (stretch 2.5 mV) |
| Phase margin, worst of 0.2, 0.9, 1.6 V | loop | 59.2 deg | 50 deg |
| Quiescent current, string excluded | idle | 9.91 uA | 12 uA |
| Pull-up held at 0.2 V over its idle value | hold | 1.04 | 1.5 |
| Pull-up held at 1.6 V over its idle value | hold | 0.96 | 1.5 |
| Missed steps of the code sequence | sequence | 0 | 0 |
| Peak boosted pull-up current | step | 13.4 uA | none |
| Detector trip to switch open | step | 107 ns | none (design target 20 ns) |
| Pull-up after the rise over its idle value | step | 0.92 | 0.8 to 1.25 |

## 3 Use

The main job runs the whole channel through the code sequence at typical and plots the far end of
the line to doc/sequence_tt.png:

    make sequence

The tests run `signoff run` on every configuration in signoff/ and the tests of the project's own
measurement code:

    make test

The project needs `signoff`, the sign-off command of this machine, with ngspice 45 and the IHP
SG13G2 kit in $PDK_ROOT. Only a SIGNOFF PASS verdict is signed off; SIGNOFF OPEN means that every
failure stands in signoff/pending.
