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

The figures below come from clean-clone runs of `.ci/run` at commits bf69f77 and f9f56fb, which gave the same figures (`signoff run signoff/seishuntmod.toml`) at the three corners of the specification: tt (1.2 V, 27 °C), ss_cold (1.08 V, −20 °C, slow passives) and ff_hot (1.32 V, 85 °C, fast passives). ota1 and switchcap1 are simulated from their extracted layout (Magic, wiring capacitance, parallel fingers merged by `layout/reduce.py`), every other block from its schematic. In the first of these runs the post of `modulator_dc` at ff_hot refused a waveform in which three rows printed the same time. The measurement now keeps the last of such rows (design notes).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ota1 DC gain (ota1_loop) | ≥ 60 dB | 79.9 | 81.5 | 77.3 | met |
| ota1 phase margin, integrating phase | ≥ 60° | 86.0 | 86.4 | 85.2 | met |
| ota1 phase margin, hold phase | ≥ 45° | 61.7 | 61.2 | 59.4 | met |
| ota1 common-mode loop margin | ≥ 45° | 88.8 | 87.1 | 89.3 | met |
| ota1 output common mode against VCMO (project row) | ±10 mV | 0.80 | 0.47 | 0.61 | met |
| First integrator settling to 0.5 % (integrator1_step) | ≤ 100 ns | 75.9 | 93.8 | 61.3 | met |
| ota2 phase margin, integrating phase (ota2_loop) | ≥ 60° | 84.0 | 84.7 | 82.9 | met |
| ota2 phase margin, hold phase | ≥ 45° | 87.6 | 92.2 | 85.3 | met |
| ota2 common-mode loop margin | ≥ 45° | 86.0 | 86.2 | 86.1 | met |
| Bias start-up, 1 µs ramp (bias_startup) | ≤ 10 µs | 0.64 | 0.71 | 0.39 | met |
| Ones density at +15 mV, clocks 64 to 319 (modulator_dc) | 0.73 to 0.77 | 0.750 | 0.750 | 0.754 | met |
| Supply current at 1.2 V, reference excluded (modulator_dc) | ≤ 220 µA | 215.7 | | | met |
| Calibration error, input shorted (integrator1_offset, project row) | ≤ 6 µV | 3.72 | 3.34 | 4.44 | met |
| Charge per bit transition (integrator1_transition, project row) | ≤ 4 µV | 3.73 | 2.81 | 3.76 | met |
| Shift of the calibration drift with ±30 mV on the shunt (integrator1_cal, project row) | ≤ 6 µV | 5.22 | 4.68 | 5.54 | met |
| Same with INN on ground (low-side connection, project row) | ≤ 6 µV | 1.66 | 0.77 | 0.83 | met |
| SNDR, calibrated offset, model agreement | | | | | pending: model not built |
| Logic testbench, reset test, flow slack and violations | | | | | pending: logic not built |

In 10 fixed-seed mismatch samples at tt, the calibration error lies between 2.54 µV and 4.51 µV (at most 15 µV), ota1's output common mode between −3.87 mV and 5.03 mV, and its common-mode loop margin above 88.8°. The offset before calibration has a sigma of 92 µV over those samples. The drift in calibration moves by 0.22 µV, 0.25 µV and 0.32 µV per mV of INN at tt, ss_cold and ff_hot. At +15 mV the density is 192 ones in 256 at tt and ss_cold and 193 at ff_hot. The supply current at ss_cold and ff_hot is 157.4 µA and 300.8 µA, because IB1 follows the bias core. The DAC step at zero input is 30.25 mV at tt, 30.21 mV at ss_cold and 30.29 mV at ff_hot, against 30 mV nominal.

The layout moved these figures from the schematic (runs named in `doc/design_notes.rst`, schematic without wire loads on ota1 and switchcap1):

| Figure | Schematic, tt / ss_cold / ff_hot | Extracted, tt / ss_cold / ff_hot |
|---|---|---|
| First integrator settling | ss_cold 80.6 ns | 75.9 / 93.8 / 61.3 ns |
| Calibration error | 0.75 / 1.76 / 2.98 µV | 3.72 / 3.34 / 4.44 µV |
| Shift of the calibration drift, ±30 mV | 0.58 / 1.45 / 0.55 µV | 5.22 / 4.68 / 5.54 µV |
| Charge per bit transition | 1.6 / 2.4 / 1.3 µV | 3.73 / 2.81 / 3.76 µV |

`make common-mode` on the extracted first integrator misses the two calibration-shift rows at an input common mode of −0.1 V (up to 11.9 µV and 14.2 µV at ff_hot), which stands in `signoff/pending`. `make crossings` meets every row at the four crossing corners on the drawn core.

The supply current split below comes from each block's own testbench at tt on the first cut, before the ota1 tail grew from 24 to 28 units, so ota1's share is now larger (182.4 µA in `ota1_loop`).

| Block | µA at tt | Testbench |
|---|---|---|
| ota1 (first cut) | 161.7 | ota1_loop |
| ota2 | 20.5 | ota2_loop |
| clock generator with its estimated loads | 16.9 | clockgen_phases |
| bias with the rppd divider | 5.1 | bias_startup |
| comparator | 0.3 | comparator_decision |

The clean-clone run of `.ci/run` at commit f9f56fb (empty HOME, 8 cores) took 37 minutes of wall time (2,248 s) and 185 CPU minutes. It ended SIGNOFF PASS for integrator1 and SIGNOFF OPEN for seishuntmod, with every figure of the table above (the density at ff_hot now measured in the run, 0.754). A 2-core machine would need about 95 minutes. ngspice's analysis time per bench in that run, in CPU seconds (with 8 benches sharing 8 cores, a bench takes up to 1.7 times its time alone):

| Bench | tt | ss_cold | ff_hot | 10 mismatch samples at tt | CPU minutes |
|---|---|---|---|---|---|
| modulator_dc | 2,116 | 2,110 | 2,145 | | 106.2 |
| integrator1_offset | 130 | 124 | 111 | 1,153 | 25.3 |
| integrator1_transition | 281 | 278 | 272 | | 13.8 |
| ota1_loop (seishuntmod) | 20 | 25 | 2 | 626 | 11.2 |
| integrator1_cal | 171 | 171 | 146 | | 8.1 |
| integrator1_step | 147 | 142 | 149 | | 7.3 |
| ota1_loop (integrator1) | 19 | 23 | 3 | | 0.7 |
| ota2_loop, bias_startup | 7 | 10 | 12 | | 0.5 |

With the model's 35 CPU minutes still to come, the design would need about 220, over the 200 that a CI run may take, so the budget stays in `signoff/pending`.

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

Run the whole modulator on transistors at the typical corner, which prints the ones density at +15 mV and the supply current (320 clocks of transient, about 35 minutes on one core):

    make modulator

Run the tests, which are what CI runs (pytest, the layout of the first integrator, `signoff run` on every configuration in `signoff/`, and the list of open items):

    make test

`make layout` draws ota1 and switchcap1 into `build/layout/`, extracts them with `signoff extract` and merges their parallel fingers into the netlists that the testbenches simulate (`make layout-plot` redraws the pictures below). `make switch-ron` sweeps the on-resistance of every switch over its voltage range at ss_cold, `make crossings` runs the shortest testbench of each block at the crossings of the specification's ranges defined in `benches/crossings.toml`, and `make common-mode` runs the first-integrator testbenches at an input common mode of −0.1 V and 0.1 V at every corner. These run outside CI, and their recorded results are in `doc/design_notes.rst`.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | plain ngspice decks, and the fixture and operating-point paths that the first-integrator decks include |
| measure/ | Python measurements of waveforms (settling, ones density, supply current), with tests in tests/ |
| layout/ | the klayout.db script that draws ota1 and switchcap1, the script that merges the fingers of their extracted netlists, and the picture script |
| signoff/ | the sign-off configurations (seishuntmod.toml for the modulator, integrator1.toml for DRC, LVS and extraction of the drawn core), the copied specification limits, and the open items |
| tests/faults/ | the planted faults, as patches |
| tests/cases/ | small netlists that the tests read |
| doc/ | design review, design notes and layout pictures |
