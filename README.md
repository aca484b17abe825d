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

The figures below come from the clean-clone run of `.ci/run` at commit 34e4c67 (`signoff run signoff/seishuntmod.toml`) at the three corners of the specification: tt (1.2 V, 27 °C), ss_cold (1.08 V, −20 °C, slow passives) and ff_hot (1.32 V, 85 °C, fast passives). ota1 and switchcap1 are simulated from their extracted layout (Magic, wiring capacitance, parallel fingers merged by `layout/reduce.py`), every other block from its schematic. Model figures come from the real-number model with parameters from block runs on that same netlist at the same corner. Noise figures are estimates from `.noise`. In that run ngspice stopped with 'timestep too small' in the whole-modulator run of `modulator_dc` at ff_hot, so two rows have no ff_hot figure and stand in `signoff/pending`. `integrator1_transition` at ff_hot and every mismatch sample of the model bench ran to the end, where at b14875b they had stopped. The cause of these stops, a trial step that lands where the clock generator switches, is not removed, so a later run can stop in them again.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ota1 DC gain (ota1_loop) | ≥ 60 dB | 80.8 | 82.4 | 78.0 | met |
| ota1 phase margin, integrating phase | ≥ 60° | 82.3 | 82.6 | 81.4 | met |
| ota1 phase margin, hold phase | ≥ 45° | 59.2 | 59.5 | 57.4 | met |
| ota1 common-mode loop margin | ≥ 45° | 90.4 | 89.9 | 90.5 | met |
| ota1 output common mode against VCMO in the first-integrator transient, worse chopper state (project row) | ±10 mV | −1.81 | 2.42 | 2.80 | met |
| ota1 output swing, gain down by half (ota_swing, project row) | ≥ 75 mV | 290.3 | 353.5 | 183.1 | met |
| ota2 output swing (project row) | ≥ 400 mV | 655.4 | 643.9 | 627.3 | met |
| First integrator settling to 0.5 % of the DAC step (integrator1_step) | ≤ 100 ns | 66.5 | 82.7 | 53.6 | met |
| ota2 phase margin, integrating phase (ota2_loop) | ≥ 60° | 85.3 | 85.8 | 84.5 | met |
| ota2 phase margin, hold phase | ≥ 45° | 87.1 | 90.6 | 85.6 | met |
| ota2 common-mode loop margin | ≥ 45° | 82.9 | 83.4 | 82.9 | met |
| Bias start-up, 1 µs ramp (bias_startup) | ≤ 10 µs | 0 to 0.71 over the corners and ramps | | | met |
| Ones density at +15 mV, clocks 64 to 319 (modulator_dc) | 0.73 to 0.77 | 0.750 | 0.754 | not measured | pending |
| Supply current at 1.2 V, reference excluded (modulator_dc) | ≤ 220 µA | 217.0 | | | met |
| Model against transistors, ones density (modulator_dc) | ≤ 0.01 | 0.0000 | 0.0000 | not measured | pending |
| SNDR in 5 kHz, −3 dBFS, offset removed (model) | ≥ 74 dB | 75.7 | 76.7 | 76.1 | met |
| SNDR at tt, stretch (model) | ≥ 80 dB | 75.7 | | | missed, stretch |
| Offset after calibration, largest of 10 mismatch samples a corner (model) | ≤ 60 µV | 3.68 | 6.44 | 6.44 | met |
| Calibration error, input shorted (integrator1_offset in the model bench, project row) | ≤ 6 µV | 2.73 | 4.12 | 5.06 | met |
| Charge per bit transition (integrator1_transition, project row) | ≤ 4 µV | 3.25 | 2.77 | 3.00 | met |
| Shift of the calibration drift with ±30 mV on the shunt (integrator1_cal, project row) | ≤ 6 µV | 4.42 | 4.92 | 5.87 | met |
| Same with INN on ground (low-side connection, project row) | ≤ 6 µV | 1.06 | 0.15 | 3.65 | met |
| Logic testbench failures (logic_bench) | 0 | 0 | | | met |
| Outputs unknown after reset, Icarus (logic_reset) | 0 | 0 | | | met |
| Flow setup slack, slow and fast corners, 5 % derate (flow) | ≥ 0 ns | 24.63 | | | met |
| Flow hold slack | ≥ 0 ns | 0.098 | | | met |
| Routing DRC and antenna violations | 0 | 0 | | | met |

In 10 fixed-seed mismatch samples at tt, the calibration error lies between 1.98 µV and 4.47 µV (at most 15 µV), ota1's output common mode between −5.61 mV and 5.79 mV, and its common-mode loop margin at 90.3° or more. The offset before calibration has a sigma of 110.6 µV, 94.5 µV and 137.6 µV over the samples at tt, ss_cold and ff_hot. The supply current at ss_cold is 158.2 µA, because IB1 follows the bias core. The shift of the calibration drift with ±30 mV on the shunt reads 5.87 µV at ff_hot, close to its 6 µV.

The layout moved these figures from the schematic. Both columns come from `integrator1_step` and `integrator1_offset` at b14875b, before the sink rows of ota1 were split around substrate ties, with ota1 and switchcap1 from their schematics (`-D ota1_reduced= -D switchcap1_reduced=`, no wire loads) or from the extracted layout. Settling is the full-scale case and then the zero-input case, against 0.5 % of the DAC step, and the output common mode is read against VCMO at the hold instants of every clock, as the lowest and highest value with CH low and with CH high.

| Figure | Schematic, tt / ss_cold / ff_hot | Extracted, tt / ss_cold / ff_hot |
|---|---|---|
| First integrator settling, full scale | 65.6 / 81.1 / 53.1 ns | 66.6 / 82.9 / 53.7 ns |
| First integrator settling, zero input | 57.5 / 70.2 / 46.7 ns | 58.1 / 71.2 / 47.2 ns |
| Shift of x1 between the phases, taken off | 98 / 66 / 136 µV | 98 / 66 / 132 µV |
| Output common mode, CH low | −0.6 to 1.6 / 1.0 to 2.3 / 2.0 to 4.0 mV | −0.7 to 1.3 / 1.4 to 2.5 / 0.8 to 2.8 mV |
| Output common mode, CH high | −1.8 to 0.9 / 0.0 to 1.5 / 0.8 to 3.1 mV | −1.8 to 0.6 / 0.4 to 1.6 / −0.5 to 1.9 mV |
| Chopper term of x1's drift, normal mode | −1.09 / 1.07 / −5.67 µV | 0.04 / 2.34 / −5.29 µV |
| Chopper term of x1's drift, calibration | −8.97 / −2.40 / −16.14 µV | −8.45 / −3.63 / −13.22 µV |
| Calibration error | 0.58 / 3.35 / 3.38 µV | 3.56 / 3.75 / 4.39 µV |

`make common-mode` at b14875b settles within 83.6 ns at both ends of the input common-mode range, but misses the two calibration-shift rows at −0.1 V (up to 13.6 µV and 21.9 µV at ff_hot), puts ota1's output common mode up to 21.6 mV from VCMO at the ends of the range, and gives 6.19 µV of calibration error at ff_hot and 0.1 V, all of which stand in `signoff/pending`. `make crossings` at b14875b meets every row that it measures at the four crossing corners, and `ota1_loop` at ss_cold_bcs gives no figures because its operating point fails, which a run of that bench at e8056ec still shows in the CH-high state (`signoff/pending`).

The supply current split below comes from each block's own testbench at tt. The ota1 and ota2 figures are those of this design (`ota1_loop` and `ota2_loop` at 34e4c67), the others those of the first cut.

| Block | µA at tt | Testbench |
|---|---|---|
| ota1 | 193.0 | ota1_loop |
| ota2 | 11.3 | ota2_loop |
| clock generator with its estimated loads | 16.9 | clockgen_phases |
| bias with the rppd divider | 5.1 | bias_startup |
| comparator | 0.3 | comparator_decision |

The clean-clone run of `.ci/run` at commit 34e4c67 (empty HOME, 8 cores) ended SIGNOFF PASS for integrator1 and SIGNOFF OPEN for seishuntmod, whose two failing rows stand in `signoff/pending`, and exited 0. It took 58 minutes of wall time (3,504 s) and 290.8 CPU minutes (user and system time of the whole run, from GNU `time`), over the 200 CPU minutes that a CI run may take, which stands in `signoff/pending`. The whole-modulator run at ff_hot stopped after 681 s, so the CPU time of a run that completes would be about 38 minutes higher. The run before it, at e8056ec, gave the same figures but took 406.7 CPU minutes and 84 minutes of wall time on the same machine, so the CPU time of one run varied by 40 % on this machine. That run ended SIGNOFF FAIL, because the planted fault `cs1_eight_units`, whose model run at ff_hot had stopped at b14875b, ran and was caught, so its row in `signoff/pending` had nothing left under it. That row was removed, together with those of `offset_calibrated` and `transition_error`, which it met. ngspice's analysis time per bench in the run at 34e4c67, in CPU seconds:

| Bench | tt | ss_cold | ff_hot | 30 mismatch samples (10 a corner) | CPU minutes |
|---|---|---|---|---|---|
| modulator_dc (whole modulator, block runs, model) | 2,992 | 2,989 | 681 (stopped) | | 111.0 |
| model (block runs and model) | 175 | 177 | 193 | 5,288 | 97.2 |
| integrator1_transition | 347 | 355 | 364 | | 17.8 |
| ota1_loop (seishuntmod, 10 samples at tt) | 109 | 29 | 3 | 586 | 12.1 |
| integrator1_cal | 229 | 213 | 226 | | 11.1 |
| integrator1_step | 202 | 203 | 212 | | 10.3 |
| ota_swing | 13 | 14 | 15 | | 0.7 |
| ota2_loop, bias_startup | 10 | 18 | 6 | | 0.6 |

The planted faults took 304 s of wall time.
The split inside a model run and inside modulator_dc was last measured at 0f564c4, where the first integrator's offset run took 148 s of a 164 s model run and the whole-modulator transient 2,864 s of modulator_dc's 3,034 s at tt. The flow takes about 90 s of wall time and about 100 CPU s, the logic testbench and reset test a few seconds.

## Blocks

Every block is a hand-written SPICE subcircuit in `circuits/`, one block a file. `integrator1.sp`, `integrator2.sp` and `modulator.sp` only wire the leaves.

| Block | File | Function |
|---|---|---|
| bias | circuits/bias.sp | weak-inversion beta multiplier with start-up, IB1 = 5 µA, IB2 = 1 µA, rppd divider for VCMI, VCMO, VCMC |
| ota1 | circuits/ota1.sp | chopped, fully differential PMOS-input folded cascode with switched-capacitor CMFB, 768 µm / 0.3 µm input pair, 150 µA tail, drawn |
| switchcap1 | circuits/switchcap1.sp | C_S1 = C_I1 = 13.2 pF, C_D1 = 1.32 pF in a 12 × 12 common-centroid array, input T-switches whose calibration tie replicates the INN half, drawn |
| ota2 | circuits/ota2.sp | plain folded cascode with switched-capacitor CMFB, 6 µA tail, cascode bias from a replica on an rppd resistor |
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

Run the whole modulator on transistors at the typical corner, then the model from the transistors' state at clock 64, which prints the ones density at +15 mV, the supply current and the model's density error (320 clocks of transient, 35 to 75 minutes on one core, depending on the machine and its load):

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
