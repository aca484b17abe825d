# seishuntmod

seishuntmod is a second-order, single-bit, switched-capacitor delta-sigma modulator with a cascade of integrators and feedforward (CIFF), on IHP SG13G2 sg13_lv devices. It digitises the voltage across a low-side battery shunt, ±30 mV differential full scale with its common mode near ground, in a 5 kHz band, for the fuel gauge of a wearable medical patch. It samples at 4 MHz (oversampling ratio 400) from a 1.08 V to 1.32 V supply, from −20 °C to 85 °C. The clock and the references (VREFP = 0.3 V, VREFN = 0 V) come from outside. The first OTA is chopped at fs/2, with its input pair, its NMOS sinks and its PMOS sources inside the choppers. The first integrator (ota1 and switchcap1) is drawn in common centroid and simulated from its extracted layout. A synthesised SystemVerilog block calibrates the remaining offset from the bitstream, a real-number SystemVerilog model in Verilator carries the transistor-level figures into SNDR and calibrated offset, and `doc/datasheet.rst` is the user guide.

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

The figures below come from the clean-clone run of `.ci/run` at commit 0f564c4 (`signoff run signoff/seishuntmod.toml`) at the three corners of the specification: tt (1.2 V, 27 °C), ss_cold (1.08 V, −20 °C, slow passives) and ff_hot (1.32 V, 85 °C, fast passives). ota1 and switchcap1 are simulated from their extracted layout (Magic, wiring capacitance, parallel fingers merged by `layout/reduce.py`), every other block from its schematic. Model figures come from the real-number model with parameters from block runs on that same netlist at the same corner. Noise figures are estimates from `.noise`.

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
| Model against transistors, ones density (modulator_dc) | ≤ 0.01 | 0.0000 | 0.0000 | 0.0039 | met |
| SNDR in 5 kHz, −3 dBFS, offset removed (model) | ≥ 74 dB | 75.8 | 76.6 | 75.4 | met |
| SNDR at tt, stretch (model) | ≥ 80 dB | 75.8 | | | missed, stretch |
| Offset after calibration, largest of 10 mismatch samples (model) | ≤ 60 µV | 5.52 | 7.36 | 7.37 | met, and the 20 µV stretch |
| Offset before calibration, sigma of 10 samples (model) | reported | 91.2 | 77.3 | 114.2 | |
| Calibration error, input shorted (integrator1_offset in the model bench, project row) | ≤ 6 µV | 3.65 | 3.84 | 4.46 | met |
| Charge per bit transition (integrator1_transition, project row) | ≤ 4 µV | 3.38 | 2.72 | 3.76 | met |
| Shift of the calibration drift with ±30 mV on the shunt (integrator1_cal, project row) | ≤ 6 µV | 5.35 | 4.40 | 5.54 | met |
| Same with INN on ground (low-side connection, project row) | ≤ 6 µV | 1.49 | 0.61 | 0.83 | met |
| Logic testbench failures (logic_bench) | 0 | 0 | | | met |
| Outputs unknown after reset, Icarus (logic_reset) | 0 | 0 | | | met |
| Flow setup slack, slow and fast corners, 5 % derate (flow) | ≥ 0 ns | 24.63 | | | met |
| Flow hold slack | ≥ 0 ns | 0.098 | | | met |
| Routing DRC and antenna violations | 0 | 0 | | | met |

In 10 fixed-seed mismatch samples at tt, the calibration error lies between 3.09 µV and 4.36 µV (at most 15 µV), and ota1's output common mode and its common-mode loop margin hold their rows. The offset before calibration reaches 291 µV over the 30 samples, with a mean near 90 µV that comes mostly from 0.53 fF of wiring between the INN-side top plate and P1DB in the drawn switchcap1. At +15 mV the transistors give 192 ones in 256 at tt and ss_cold and 193 at ff_hot, and the model, started from the transistors' state at clock 64, gives 192 at each corner. The supply current at ss_cold and ff_hot is 157.4 µA and 300.8 µA, because IB1 follows the bias core. The planted faults are caught: `startup_disconnected` by `bias_startup`, `cs1_eight_units` (C_S1 drawn with 8 units a side) by the `sndr` row, `logic_word_sign` by `logic_bench`, and `cs1_unit_on_ci1` by LVS in `signoff/integrator1.toml`.

The layout moved these figures from the schematic (runs named in `doc/design_notes.rst`, schematic without wire loads on ota1 and switchcap1):

| Figure | Schematic, tt / ss_cold / ff_hot | Extracted, tt / ss_cold / ff_hot |
|---|---|---|
| First integrator settling | ss_cold 80.6 ns | 75.9 / 93.8 / 61.3 ns |
| Calibration error | 0.75 / 1.76 / 2.98 µV | 3.65 / 3.84 / 4.46 µV |
| Shift of the calibration drift, ±30 mV | 0.58 / 1.45 / 0.55 µV | 5.35 / 4.40 / 5.54 µV |
| Charge per bit transition | 1.6 / 2.4 / 1.3 µV | 3.38 / 2.72 / 3.76 µV |

`make common-mode` on the extracted first integrator misses the two calibration-shift rows at an input common mode of −0.1 V (up to 11.9 µV and 14.2 µV at ff_hot), which stands in `signoff/pending`. `make crossings` meets every row at the four crossing corners on the drawn core.

The supply current split below comes from each block's own testbench at tt on the first cut, before the ota1 tail grew from 24 to 28 units, so ota1's share is now larger (182.4 µA in `ota1_loop`).

| Block | µA at tt | Testbench |
|---|---|---|
| ota1 (first cut) | 161.7 | ota1_loop |
| ota2 | 20.5 | ota2_loop |
| clock generator with its estimated loads | 16.9 | clockgen_phases |
| bias with the rppd divider | 5.1 | bias_startup |
| comparator | 0.3 | comparator_decision |

The clean-clone run of `.ci/run` at commit 0f564c4 (empty HOME, 8 cores) took 60 minutes of wall time (3,621 s) and 325 CPU minutes (user and system time of the whole run, from `time`), over the 200 CPU minutes that a CI run may take, which stands in `signoff/pending`. A 2-core machine would need about 160 minutes, beyond the 120 minutes at which CI is stopped. It ended SIGNOFF PASS for integrator1 and for seishuntmod. An earlier run of the same benches on another machine of this kind gave the same figures in 239 CPU minutes and 44 minutes of wall time, so the CPU time varies by about a third from machine to machine. ngspice's analysis time per bench in the run at 0f564c4, in CPU seconds (8 benches shared the 8 cores for most of the run):

| Bench | tt | ss_cold | ff_hot | 30 mismatch samples (10 a corner) | CPU minutes |
|---|---|---|---|---|---|
| modulator_dc (whole modulator, block runs, model) | 3,034 | 3,044 | 3,136 | | 153.6 |
| model (block runs and model) | 163 | 169 | 163 | 4,917 | 90.2 |
| integrator1_transition | 369 | 349 | 336 | | 17.6 |
| ota1_loop (seishuntmod, 10 samples at tt) | 23 | 28 | 3 | 721 | 12.9 |
| integrator1_cal | 204 | 213 | 216 | | 10.6 |
| integrator1_step | 178 | 170 | 169 | | 8.6 |
| planted faults (three in seishuntmod) | | | | | 8.0 |
| ota1_loop (integrator1), ota2_loop, bias_startup | 26 | 36 | 16 | | 1.3 |

Of a model run's 164 s, 148 s on average go to the first integrator's offset run (`benches/integrator1_offset.sp`), 14 s to the comparator's ramp and 2 s to the OTA decks; the Verilator model takes under a second. Of modulator_dc's 3,034 s at tt, the whole-modulator transient takes 2,864 s. The flow takes about 90 s of wall time and about 100 CPU s, the logic testbench and reset test a few seconds.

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

You need the sign-off command `signoff`, which this project uses as its only sign-off: it runs the testbenches at the corners and holds each figure to the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that every failing item is on the list of open items in `signoff/pending`). You also need ngspice, KLayout, Magic and Netgen with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Verilator, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and make. The Python packages (numpy, scipy, pytest, matplotlib) are installed by the commands themselves.

Run the tests, which are what CI runs (pytest, the layout of the first integrator, the model build, `signoff run` on every configuration in `signoff/`, and the list of open items):

    make test

Run the whole modulator on transistors at the typical corner, then the model from the transistors' state at clock 64, which prints the ones density at +15 mV, the supply current and the model's density error (320 clocks of transient, 35 to 50 minutes on one core, depending on the machine):

    make modulator

`make layout` draws ota1 and switchcap1 into `build/layout/`, extracts them with `signoff extract` and merges their parallel fingers into the netlists that the testbenches simulate (`make layout-plot` redraws the layout pictures). `make model-build` compiles the real-number model and the calibration logic's testbench with Verilator, once, before sign-off. `make logic-reset`, `make logic-bench` and `make flow` run the calibration logic's Icarus reset test, its Verilator testbench and the OpenROAD flow on their own.

These run outside CI, and their recorded results are in `doc/design_notes.rst`: `make model-sweeps` runs the model at every corner with every block run, including the charge per bit transition, without chopping, over a DC sweep from −35 mV to 35 mV, through an overload and over input level; `make switch-ron` sweeps the on-resistance of every switch over its voltage range at ss_cold; `make crossings` runs the shortest testbench of each block at the crossings of the specification's ranges defined in `benches/crossings.toml`; `make common-mode` runs the first-integrator testbenches at an input common mode of −0.1 V and 0.1 V at every corner. `make plots` draws the datasheet's plots from the last sign-off run and `make model-sweeps`.

## Layout of the project

| Folder | Holds |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| benches/ | plain ngspice decks, the fixture and operating-point paths that the first-integrator decks include, the whole-modulator command (`modulator_dc.py`), and the calibration logic's testbench and reset test |
| model/ | the real-number SystemVerilog model and its testbench, the parameter script with its block decks, the model bench and the recorded sweeps |
| rtl/ | the offset calibration logic |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| measure/ | Python measurements of waveforms and spectra (settling, drift, ones density, supply current, SNDR), with tests in tests/ |
| layout/ | the klayout.db script that draws ota1 and switchcap1, the script that merges the fingers of their extracted netlists, and the picture script |
| signoff/ | the sign-off configurations (seishuntmod.toml for the modulator, integrator1.toml for DRC, LVS and extraction of the drawn core), the copied specification limits, and the open items |
| tests/faults/ | the planted faults, as patches |
| tests/cases/ | small netlists and noise listings that the tests read, written for them |
| doc/ | datasheet, design review, design notes, the plot script and its pictures |
