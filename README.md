# seishuntmod

seishuntmod is a second-order, single-bit, switched-capacitor delta-sigma modulator with a cascade of integrators and feedforward (CIFF), on IHP SG13G2 sg13_lv devices. It digitises the voltage across a low-side battery shunt, ±30 mV differential full scale with its common mode near ground, in a 5 kHz band, for the fuel gauge of a wearable medical patch. It samples at 4 MHz (oversampling ratio 400) from a 1.08 V to 1.32 V supply, from −20 °C to 85 °C. The clock and the references (VREFP = 0.3 V, VREFN = 0 V) come from outside. The first OTA is chopped at fs/2, with its input pair, its NMOS sinks and its PMOS sources inside the choppers. The first integrator (ota1 and switchcap1) is drawn in common centroid and simulated from its extracted layout. A SystemVerilog block that calibrates the remaining offset from the bitstream, the real-number model and the datasheet are not built yet, and they stand in `signoff/pending`.

The loop realises NTF = (1 − z⁻¹)² with k1 = k2 = 1 and feedforward b0 : c1 : c2 = 1 : 2 : 1, so the integrators carry only shaped quantisation noise.

```
            VREFP VREFN                           VCMC
               |   |                                |
  INP ---+--[switchcap1 + ota1]--x1--[switchcap2 + ota2]--x2
  INN ---|      (integrator1)    |     (integrator2)      |
         |                       |                        |
         +------ b0 ------------[summer: b0 u + c1 x1 + c2 x2]--[comparator]--+-- DOUT
                                                                              |
  CLK --[clockgen]-- P1 P2 P1D P2D LATCH CH, DAC gates from Y ----------------+
  bias: beta multiplier, IB1, IB2, VCMI, VCMO, VCMC
```

## Results

Every figure below comes from the transistor schematics (kit models, estimated wire loads and MIM bottom-plate capacitance), simulated by `signoff run signoff/seishuntmod.toml` at the three corners of the specification: tt (1.2 V, 27 °C), ss_cold (1.08 V, −20 °C, slow passives) and ff_hot (1.32 V, 85 °C, fast passives). Nothing has been drawn or extracted yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ota1 DC gain (ota1_loop) | ≥ 60 dB | 79.6 | 81.1 | 77.3 | met |
| ota1 phase margin, integrating phase | ≥ 60° | 86.3 | 86.7 | 85.7 | met |
| ota1 phase margin, hold phase | ≥ 45° | 61.4 | 62.1 | 59.6 | met |
| ota1 common-mode loop margin | ≥ 45° | 88.5 | 87.1 | 88.9 | met |
| First integrator settling to 0.5 % (integrator1_step) | ≤ 100 ns | 71.6 | 87.6 | 57.0 | met |
| ota2 phase margin, integrating phase (ota2_loop) | ≥ 60° | 84.0 | 84.7 | 82.9 | met |
| ota2 phase margin, hold phase | ≥ 45° | 81.8 | 83.4 | 80.0 | met |
| ota2 common-mode loop margin | ≥ 45° | 83.6 | 82.2 | 84.3 | met |
| Bias start-up, 1 µs ramp (bias_startup) | ≤ 10 µs | 0.64 | 0.71 | 0.39 | met |
| Ones density at +15 mV, clocks 64 to 319 (modulator_dc) | 0.73 to 0.77 | 0.754 | 0.750 | 0.750 | met |
| Supply current at 1.2 V, reference excluded (modulator_dc) | ≤ 220 µA | 195.0 | | | met |
| Shift of the calibration drift with ±30 mV on the shunt (integrator1_cal, project row) | ≤ 6 µV | 7.64 | 8.88 | 8.24 | missed, pending |
| SNDR, calibrated offset, model agreement | | | | | pending: model not built |
| Logic testbench, reset test, flow slack and violations | | | | | pending: logic not built |

The start-up time with the 100 µs ramp is 0 at every corner, because the bias is already up when the supply crosses 1.08 V. At +15 mV the density is 193 ones in 256 at tt and 192 at ss_cold and ff_hot. The DAC step that integrator1_step measures at zero input is 29.99 mV at tt, 29.97 mV at ss_cold and 29.54 mV at ff_hot, against 30 mV nominal.

The supply current split below comes from each block's own testbench at tt, so it adds up to a little more than the whole modulator's 195.0 µA (the clock generator's testbench drives estimated switch-gate loads).

| Block | µA at tt | Testbench |
|---|---|---|
| ota1 | 161.7 | ota1_loop |
| ota2 | 20.5 | ota2_loop |
| clock generator with its estimated loads | 16.9 | clockgen_phases |
| bias with the rppd divider | 5.1 | bias_startup |
| comparator | 0.3 | comparator_decision |

The last clean-clone run of `.ci/run` (empty HOME, 8 cores) took 85 minutes of wall time (5,129 s) and 417 CPU minutes, and ended SIGNOFF PASS for integrator1 and SIGNOFF OPEN for seishuntmod. That is over the 200 CPU minutes a CI run may take, and a 2-core machine would need about 210 minutes, past CI's 120. The whole-modulator runs doubled once the extracted first integrator went into them. This stands in `signoff/pending`. ngspice's analysis time per bench in that run, in CPU seconds:

| Bench | tt | ss_cold | ff_hot | 10 mismatch samples at tt | CPU minutes |
|---|---|---|---|---|---|
| modulator_dc | 4,653 | 4,587 | 4,743 | | 233.0 |
| integrator1_offset | 242 | 251 | 289 | 2,395 | 52.9 |
| ota1_loop (seishuntmod) | 271 | 62 | 9 | 1,732 | 34.6 |
| integrator1_transition | 594 | 602 | 690 | | 31.4 |
| integrator1_cal | 364 | 404 | 361 | | 18.8 |
| integrator1_step | 282 | 267 | 323 | | 14.5 |
| ota1_loop (integrator1, extracted) | 269 | 64 | 8 | | 5.7 |
| ota2_loop, bias_startup | 23 | 19 | 12 | | 0.9 |

The Results table above comes from the first cut and is not yet restated for the drawn core. The rows newly judged on the extracted first integrator are in `doc/design_notes.rst`, and the two missed there (cal_error at ff_hot, cal_input_short) stand in `signoff/pending`.

## Blocks

Every block is a hand-written SPICE subcircuit in `circuits/`, one block a file. `integrator1.sp`, `integrator2.sp` and `modulator.sp` only wire the leaves.

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.sp | weak-inversion beta multiplier with start-up, IB1 = 5 µA, IB2 = 1 µA, rppd divider for VCMI, VCMO, VCMC |
| ota1 | circuits/ota1.sp | chopped, fully differential PMOS-input folded cascode with switched-capacitor CMFB, 140 µA tail, drawn |
| switchcap1 | circuits/switchcap1.sp | C_S1 = C_I1 = 13.2 pF, C_D1 = 1.32 pF in a 12 × 12 common-centroid array, input T-switches whose calibration tie replicates the INN half, drawn |
| ota2 | circuits/ota2.sp | plain folded cascode with switched-capacitor CMFB |
| switchcap2 | circuits/switchcap2.sp | C_S2 = C_I2 = 0.5 pF and switches |
| summer | circuits/summer.sp | passive summer, 250 : 500 : 250 fF, reset to VCMC |
| comparator | circuits/comparator.sp | NMOS-input StrongARM, NAND SR latch, DOUT buffer |
| clockgen | circuits/clockgen.sp | non-overlapping and delayed phases, LATCH, DAC gates, chopper divider |

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| INP, INN | input | ±30 mV differential, common mode −0.1 V to 0.1 V |
| VREFP, VREFN | input | 0.3 V and 0 V, from the bench |
| CLK | input | 4 MHz, 50 % duty |
| CAL | input | high while the offset is calibrated (both sides of C_S1 and C_U sample INN) |
| DOUT | output | bitstream, changes after CLK falls, read on the next CLK rising edge |

## Getting started

You need the sign-off command `signoff`, which this project uses as its only sign-off: it runs the testbenches at the corners and holds each figure to the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`). You also need ngspice, KLayout, Magic and Netgen with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 and make. The Python packages (numpy, scipy, pytest) are installed by the commands themselves.

Run the whole modulator on transistors at the typical corner, which prints the ones density at +15 mV and the supply current (320 clocks of transient, about 40 minutes on one core):

    make modulator

Run the tests, which are what CI runs (pytest, the layout of the first integrator, `signoff run` on every configuration in `signoff/`, and the list of open items):

    make test

`make layout` draws ota1 and switchcap1 into `build/layout/` (`make layout-plot` redraws the pictures below). `make switch-ron` sweeps the on-resistance of every switch over its voltage range at ss_cold, `make crossings` runs the shortest testbench of each block at the crossings of the specification's ranges defined in `benches/crossings.toml`, and `make common-mode` runs the first-integrator testbenches at an input common mode of −0.1 V and 0.1 V at every corner. These run outside CI, and their recorded results are in `doc/design_notes.rst`.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | plain ngspice decks, and the fixture and operating-point paths that the first-integrator decks include |
| measure/ | Python measurements of waveforms (settling, ones density, supply current), with tests in tests/ |
| layout/ | the klayout.db script that draws ota1 and switchcap1, and its picture script |
| signoff/ | the sign-off configurations (seishuntmod.toml for the modulator, integrator1.toml for DRC, LVS and extraction of the drawn core), the copied specification limits, and the open items |
| tests/faults/ | the planted faults, as patches |
| doc/ | design review, design notes and layout pictures |
