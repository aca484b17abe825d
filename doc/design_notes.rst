Design notes
============

Each entry is a design failure met while the blocks were built, with its
cause and the fix. Figures come from transistor-level schematic runs with
the kit's models, estimated wire loads and MIM bottom-plate capacitance.

Bias
----

Bias current moved with the supply
   The first beta multiplier changed its current by 4 % per 100 mV, so the
   slow supply ramp gave a start-up time of 5.8 µs. The cause was
   drain-induced threshold shift in the K device and in the output mirrors.
   A weak-inversion cascode on the K device and cascoded output mirrors
   bring it to 0.7 % per 100 mV.

Start-up current that never turned off
   The first start-up pull-up drew 0.18 µA for good. Its gate now sits on
   the cascode bias node, which falls to about 0.5 V once the core runs, so
   the start-up draws tens of nA or less.

Spread of the reference currents
   IB1 is 3.70 µA at ss_cold, 5.00 µA at tt and 6.90 µA at ff_hot
   (``bias_startup``, schematic). The core current follows UT/R, so
   temperature and the resistor corners alone give −23 % and +31 %, while
   the core's gm moves only from 24 µS to 29 µS, which is what the OTAs'
   settling needs. The spread is kept. The supply current row is judged at
   tt only, where ota1 draws 161.7 µA.

Comparator
----------

Y stuck at 1
   The NAND SR latch loaded the two StrongARM output nodes unequally,
   depending on the stored state, so every decision came out 1. Moving the
   inputs to the bottom of the NAND stacks only made each decision favour the
   opposite of the last one. Two inverters per side between the StrongARM
   and the latch remove the load asymmetry.

Clock generator
---------------

Operating point at ss_cold
   The clock generator's testbench failed its operating point at ss_cold
   (gmin stepping gave nan). The testbench now ramps its supplies from zero
   and starts the transient with ``uic``.

Delays too long at ss_cold
   The first sizing gave 3.4 ns of bottom-plate delay and 1.2 ns edges at
   ss_cold. The two RC delays (75 kΩ with 60 fF for the non-overlap, 40 kΩ
   with 50 fF for the delayed phases) were retuned and the drivers enlarged.

Current above the budget
   The clock generator's testbench drew 16.9 µA at tt against 12 µA
   planned, with every phase line loaded by 0.2 pF to 0.4 pF. Summed from
   the netlists as the gate charge over a full swing at tt, the real loads
   are smaller: 218 fF on P2 (198 fF of it the two 80 µm top-plate
   switches), 129 fF on P1D, 126 fF on P2D, 76 fF on P1 and 25 fF to 67 fF
   on the other lines. The review's estimate of 0.55 pF to 0.65 pF on P2 is
   not borne out by that sum. With these loads ``clockgen_phases`` draws
   7.3 µA at tt, 6.6 µA at ss_cold and 9.0 µA at ff_hot, and the non-overlap
   is 4.60 ns, 6.38 ns and 3.56 ns (schematic).

First OTA
---------

Gain too low with one NMOS cascode
   One sg13_lv_nmos cascode reaches gm·ro of only 20 to 25 at any length,
   and the sink at a 0.2 V folding node has 40 to 60 µS of gds, so the gain
   was about 57 dB. The NMOS cascode is two devices deep.

Cascode bias drifting with IB1
   Cascode references made from long triode devices put the folding node at
   0.13 V at ss_cold and left the first cascode 0.08 V. rppd resistors carry
   the references now, because IB1·R tracks the bias core over the corners.

Resistors eleven times too long
   The rppd ``l`` parameter is the length of one segment, so the total is
   (b + 1)·l. The references were resized.

Crossover too slow
   The integrating-phase crossover was 9.9 MHz at tt and 8.3 MHz at ss_cold,
   because about 18 % of the pair's signal current was lost into the folding
   node. The pair became 384 µm / 0.35 µm, the sinks 2 µm long, the first
   cascode 40 µm wide, and the tail one unit larger (121 µA at tt).

Operating point with many OTA copies
   The loop testbench's operating point failed at ss_cold with eight OTA
   copies. Nodesets on every copy fix it. A 480 µm pair broke convergence
   again, which is one reason the pair stayed at 384 µm.

Operating point with the 768 µm pair
   With the 768 µm / 0.3 µm pair on the drawn ota1, the loop testbench's
   operating point at ss_cold failed every stepping method, in the first
   chopper state in one layout and in the second in the next. Nodesets at
   the found voltages did not help, and neither did more stepping
   iterations, KLU, or gmin = 1e-16 S alone. gmin = 1e-15 S with
   pivrel = 0.1 solves both states at ss_cold, tt and ff_hot and in the ten
   mismatch samples at tt, one of which still needs source stepping.

Copies of ota1 on shared phase nets
   The eight OTA copies of the loop testbench shared one set of 100 Ω
   phase and chopper drivers. After the sink rows were split around
   substrate ties, the second chopper state at ss_cold failed every
   stepping method, with ngspice naming the shared node hi. Every copy
   solved alone, and the hold-phase common-mode pair solved once its
   replica had drivers of its own, so the copies were disturbing one
   another through the shared drivers during the Newton steps. Each copy
   now has its own drivers from the ideal sources. This also removes a
   coupling between copies in the AC runs: the hold-phase margin at
   ss_cold with CH high moved from 59.8° to 60.9° (``ota1_loop``,
   extracted ota1). Both states then solve by dynamic gmin stepping at
   tt, ss_cold, ff_hot and in the ten mismatch samples at tt.

Output common mode stepping with the chopper
   In the first-integrator transient on the drawn core, ota1's output common
   mode stood 41 mV to 50 mV below VCMO in one chopper state and 29 mV to
   31 mV above it in the other at tt, and 54 mV to 63 mV below and 32 mV to
   34 mV above at ff_hot (``integrator1_offset``, extracted layout of the
   landing, read at the hold instants of every clock). ``ota1_loop`` solves
   each static chopper state with an ideal servo and read 0.8 mV, so it never
   saw the step. The extracted ota1 coupled CHB to the CMFB node through
   14.0 fF and CH through 0.01 fF, and 14 fF of a 1.2 V clock on 300 fF of
   sense capacitance is 56 mV. The cascode gates were unbalanced in the same
   way (vcn1 5.62 fF from CH against 2.09 fF from CHB, vcn2 2.27 fF against
   5.83 fF, vcp 2.25 fF against 6.02 fF). The VSS and VDD tracks are now
   placed as a pair like the signal pairs, which moved CHB away from the
   CMFB track, and every Metal2 track of vcn1, vcn2 and vcp in a channel
   that carries both clocks runs the full width of the cell, so each lies
   beside both clocks for the same length. ``layout/coupling.py`` reads the
   extracted netlist in ``make layout`` and fails when the two clocks couple
   to cmfb, vcn1, vcn2 or vcp by amounts more than 0.5 fF apart. It reads
   0.015 fF against 0.008 fF on cmfb, and differences of 0.18 fF, 0.15 fF
   and 0.12 fF on vcn1, vcn2 and vcp. The step between the chopper states
   fell to about 0.5 mV. The chopper terms of x1's differential error moved
   little, from 5.29 µV, 4.78 µV and 3.19 µV (normal mode, tt, ss_cold,
   ff_hot) to 7.06 µV, 6.24 µV and 4.05 µV, and in calibration from
   −2.19 µV, −0.25 µV and −5.45 µV to −1.64 µV, 0.83 µV and −6.28 µV, so
   the step reached x1 mostly as common mode.

Common-mode error from the refresh gates
   With the step gone, a steady error stayed, −2.0 mV to −5.5 mV at tt,
   −5.1 mV to −10.6 mV at ff_hot and 0 mV to 1.2 mV at ss_cold. The CMFB
   refresh gates had a PMOS twice as wide as the NMOS, so the channel
   charge that they leave on the refresh capacitors did not cancel, and the
   difference grows as the thresholds fall at ff_hot. With both halves
   1 µm / 1 µm the error is within −2.2 mV and 2.4 mV at tt and ff_hot, and
   within 0.3 mV and 1.8 mV at ss_cold. Halving both halves to 0.5 µm made
   it worse (4.3 mV at ff_hot), and so did a half-width CMFB reference
   (−12.5 mV at ss_cold), whose narrow devices do not match a sink finger.

Second OTA
----------

Gate leakage through a 1 TΩ bench path
   With 1 TΩ to the virtual grounds, gate leakage lifted them to 0.73 V and
   pushed the tail into triode. The loop testbenches use 1 GH inductors
   instead.

Mirror units of unequal finger width
   Mirror devices with different finger widths left the output common mode
   71 mV off. Every matched device now uses one finger width.

Folding node in triode at ss_cold
   The folding node sat at 0.07 V at ss_cold, the sinks were in triode and
   the gain fell to 48 dB. A longer cascode-bias diode and 8 µm / 1 µm
   cascodes fix it.

Reference replica in triode at ff_hot
   A cascoded replica for the sink reference went into triode at ff_hot. It
   was removed and the CMFB moved onto the sinks, which also made the
   common-mode error about five times smaller (5.5 mV at worst).

CMFB charge injection
   Refresh switches of 0.5 µm width gave a 59 mV common-mode offset in
   transient. Minimum switches bring it to 5 to 13 mV.

Cascode bias that did not follow the bias core
   The NMOS cascode gate was the VGS of a 0.3 µm / 24 µm diode at 0.28 µA,
   which does not follow the sinks' saturation voltage, so the folding nodes
   rose from 0.20 V at ss_cold and 0.27 V at tt to 0.37 V at ff_hot and
   0.36 V at ff_hot_lowv (ff, 85 °C, 1.08 V). At ff_hot_lowv the DC gain
   fell to half at ±182 mV of differential output, while x2 reaches 332 mV
   (11 FS) at a DC input of 0.9 FS in the ideal loop. The gate now comes from
   a replica of the cascode at its current density (0.75 µm / 1 µm) standing
   on a 295 kΩ rppd, as in ota1. IB2·R follows UT of the bias core, so the
   folding nodes sit at 0.15 V at ss_cold, 0.19 V at tt and 0.25 V at
   ff_hot, 40 mV to 85 mV above the sinks' saturation voltage. The sink of
   the PMOS cascode bias is a copy of the replica on the same resistor, so
   ota2 still draws 20.5 µA at tt (``ota2_loop``: 20.48 µA before,
   20.46 µA after). The output swing is the differential output at which the
   DC gain falls to half, the smaller side (``ota_swing``, schematic, before
   with ota2 as at 1d2b7c4):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before (mV)
        - After (mV)
      * - tt
        - 525.4
        - 655.6
      * - ss_cold
        - 570.3
        - 644.1
      * - ff_hot
        - 400.5
        - 627.5
      * - ss_cold_bcs
        - 525.8
        - 627.2
      * - ff_hot_lowv
        - 181.8
        - 433.1
      * - ff_hot_wcs
        - 475.0
        - 637.5

   The phase margins in ``ota2_loop`` moved by less than 0.3° at tt,
   ss_cold and ff_hot, and the DC gain rose by 0.3 dB to 1.1 dB. The output
   common-mode error there moved from 1.7 mV, 5.5 mV and −3.7 mV to 4.4 mV,
   7.3 mV and 0.4 mV (7.6 mV at ss_cold_bcs), because at ss_cold the sinks
   now sit 0.19 V below the VDS of their reference diode. The second
   integrator's gain and settling in ``integrator2_step`` moved by less than
   0.1 % and 0.2 ns.

Time step too small in the second-integrator bench at ff_hot_wcs
   ``integrator2_step`` at ff_hot_wcs stops at a clock edge with a time step
   too small on the supply node after changes as small as 1 fF on vcn, with
   the old cascode bias as with the new one. The resistor segments of xrcn
   are 24.5 µm long, with which the run completes. 25 µm stopped it at
   1.395 µs.

Second OTA current above what the second integrator needs
   ota2 drew 20.5 µA at tt, with a 12 µA tail, 9 µA sinks and 3 µA in each
   cascode branch, while the second integrator settled in 45 ns of its
   113 ns phase at ss_cold. The modulator's supply current was 215.7 µA
   against 220 µA, and ota1 needs more tail current at ss_cold. The tail,
   the folding branch and the loads were halved at their former current
   density: the tail is 12 units (6 µA), the sinks 9 units (4.5 µA), the
   cascodes 4 µm wide (1.5 µA, the replica's 0.375 µA/µm) and the loads
   3 units. The input pair keeps its 20 µm, so its gm/ID rises from 21 to
   25 and its gm falls only from 130 µS to 77 µS. The bias legs, IB2 and
   the cascode bias are unchanged, so the folding nodes (0.15 V to 0.25 V),
   the loads' VSD and the output swing stay where they were. ota2 now draws
   11.3 µA at tt, 9.2 µA less.

   The integrating-phase margin rises by about 1°, and the hold-phase and
   common-mode margins fall by up to 3°. DC gain rises by 1.5 dB, because
   the output resistance doubles while gm falls by 40 %. Settling is what
   limits the cut. The second integrator now settles in 74 ns at ss_cold,
   and a copy of ``integrator2_step`` with the x1 step raised to 56 mV (the
   largest x1 within full scale, so the pair partly slews) gave 75 ns.
   Figures before and after the cut (``ota2_loop``, ``ota_swing``,
   ``integrator2_step``, schematic):

   .. list-table::
      :header-rows: 1

      * - Figure (before, after)
        - tt
        - ss_cold
        - ff_hot
      * - ota2 supply current (µA)
        - 20.46, 11.28
        - 15.18, 8.35
        - 28.17, 15.57
      * - Phase margin, integrating phase (°)
        - 84.1, 85.3
        - 84.8, 85.8
        - 83.0, 84.5
      * - Phase margin, hold phase (°)
        - 87.8, 87.1
        - 92.4, 90.6
        - 85.6, 85.6
      * - Common-mode loop phase margin (°)
        - 85.7, 82.9
        - 86.0, 83.4
        - 85.9, 82.9
      * - Output common-mode error (mV)
        - 4.36, 4.42
        - 7.34, 7.40
        - 0.38, 0.43
      * - DC gain (dB)
        - 54.9, 56.4
        - 55.9, 57.4
        - 54.1, 55.6
      * - Output swing (mV)
        - 655.6, 655.4
        - 644.1, 643.9
        - 627.5, 627.3
      * - Second integrator settling (ns)
        - 37.2, 61.4
        - 45.5, 74.4
        - 30.4, 50.2
      * - Second integrator gain
        - 0.9968, 0.9972
        - 0.9971, 0.9973
        - 0.9959, 0.9964

   In the model bench, ota2's closed-loop bandwidth went from 14.0 MHz to
   8.5 MHz at tt and from 11.9 MHz to 7.1 MHz at ss_cold. The model takes
   only ota2's gain and noise, so the SNDR hardly moved: 75.46 dB to
   75.50 dB at tt and 76.61 dB to 76.70 dB at ss_cold. The calibration
   error moved from 4.05 µV to 4.59 µV at tt and from 3.90 µV to 4.10 µV at
   ss_cold, because the first-integrator offset run in that bench carries
   the second integrator as the load of x1. The whole-modulator supply
   current should fall by the same 9.2 µA, but ``modulator_dc`` was not run
   again.

   In 10 fixed-seed mismatch samples of ``ota2_loop`` at tt, the output
   common-mode error spreads with a sigma of 1.94 mV before the cut and
   1.87 mV after, so the halved sinks do not dominate it. Note that the
   same sample exceeds the testbench's 10 mV both before (10.68 mV) and
   after (10.95 mV). No row runs ``ota2_loop`` with mismatch.

First integrator measurement
----------------------------

Step counted from the DAC edge
   The first settling measurement took the step from the value at P2D
   rising, where the DAC edge also kicks the output through C_I1 by about
   26 mV. It reported steps of 71 mV for a 30 mV integration. The step is now
   counted from the value held before P2 rises, and the settling time is
   still counted from P2D rising.

Crossings
---------

``make crossings`` runs the shortest testbench of each block with a bench of
its own (bias, ota1, ota2, comparator, clock generator, the first integrator,
switchcap2 with ota2, and the summer) at ss_cold and at three crossings that
the specification's ranges allow: slow and cold with fast passives
(``ss_cold_bcs``), fast and hot at 1.08 V (``ff_hot_lowv``), and fast and hot
with slow passives (``ff_hot_wcs``). The corners are defined in
``benches/crossings.toml``. The last run used the drawn and extracted ota1 and
switchcap1 (layout 3 of the first-integrator layout notes). No block stopped
working and no row was missed. The worst figures were:

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - First integrator settling
     - 93.8 ns
     - ss_cold (87.0 ns at ff_hot_wcs)
   * - ota1 DC gain
     - 65.3 dB
     - ff_hot_lowv
   * - ota1 hold-phase margin
     - 56.2°
     - ss_cold_bcs
   * - ota2 phase margin
     - 83.0°
     - ff_hot_lowv
   * - Second integrator gain
     - 0.994
     - ff_hot_lowv
   * - Second integrator settling
     - 45.5 ns
     - ss_cold
   * - Summer weights c1 : b0 and c2 : b0
     - 1.998 and 1.000
     - ss_cold_bcs
   * - Bias start-up
     - 0.71 µs
     - ss_cold, 1 µs ramp
   * - Comparator decision at ±1 mV
     - 1.39 ns
     - ss_cold
   * - Clock non-overlap
     - 3.83 ns
     - ff_hot_lowv

The output swing bench ``ota_swing`` was added to the crossings later and
was run alone at the four corners, with the extracted ota1. The smallest
swings, where the DC gain falls to half, were 166.0 mV for ota1 and
433.1 mV for ota2, both at ff_hot_lowv. After the change to ota2's cascode
bias, ``ota2_loop`` and ``integrator2_step`` were run again at the four
corners. ota2's phase margin is still 83.0° at worst (ff_hot_lowv), and the
second integrator's gain at ff_hot_lowv rose from 0.994 to 0.995.

After the cut of ota2's current (see the second OTA notes), ``make crossings``
was run again with ``ota2_loop``, ``ota_swing`` and ``integrator2_step``.
Every row stayed met. The worst figures over the four corners are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the cut
     - After the cut
     - Where
   * - ota2 phase margin
     - 83.0°
     - 84.6°
     - ff_hot_lowv
   * - ota2 hold-phase margin
     - 86.8°
     - 86.5°
     - ff_hot_wcs
   * - ota2 common-mode loop margin
     - 85.3°
     - 82.5°
     - ff_hot_wcs
   * - ota2 output common-mode error
     - 7.63 mV
     - 7.70 mV
     - ss_cold_bcs
   * - ota2 output swing
     - 433.1 mV
     - 433.0 mV
     - ff_hot_lowv
   * - Second integrator settling
     - 45.5 ns
     - 74.4 ns
     - ss_cold (71.0 ns at ff_hot_wcs)
   * - Second integrator gain
     - 0.9954
     - 0.9960
     - ff_hot_lowv

On the core with the 768 µm pair and the 30-unit tail, ``make crossings``
(at b14875b, extracted first integrator, settling read with the shift
between the phases taken off) met every row that it measured. The first
integrator settles in 82.9 ns at ss_cold, 56.5 ns at ss_cold_bcs, 57.0 ns
at ff_hot_lowv and 78.1 ns at ff_hot_wcs (full-scale case). ota1 swings
173.2 mV at ff_hot_lowv against the 75 mV row, and ota2 433.0 mV against
400 mV. ota1's hold-phase margin is 59.4° at worst (ff_hot_lowv) and its
DC gain 65.7 dB at ff_hot_lowv. ``ota1_loop`` at ss_cold_bcs gave no
figures, because its operating point failed every stepping method in the
first chopper state. Run by hand with pivrel = 0.05 instead of 0.1, the
first state solved (81.9 dB, 80.7° and 56.5°) but not the second within
10 minutes, and gmin = 1e-14 S or
1e-16 S or pivrel = 0.3 did not solve within 10 minutes. The case stands in
``signoff/pending``.

Switch on-resistance
--------------------

``make switch-ron`` sweeps each switch size of the design over its voltage
range at ss_cold, with its gate fully on. The recorded worst values are:

.. list-table::
   :header-rows: 1

   * - Switch
     - Range
     - Worst R_on
   * - switchcap1 input half, NMOS 16 µm
     - −0.12 V to 0.12 V
     - 58 Ω
   * - switchcap1 bottom plate to VSS, NMOS 24 µm
     - 0 V
     - 30 Ω
   * - switchcap1 top plate to the OTA input, NMOS 80 µm
     - 0.14 V to 0.34 V
     - 32 Ω
   * - switchcap1 top plate to VCMI and DAC, NMOS 10 µm
     - 0 V to 0.3 V
     - 215 Ω
   * - ota1 input chopper, NMOS 10 µm
     - 0.14 V to 0.34 V
     - 280 Ω
   * - ota1 folding-node chopper, NMOS 5 µm
     - 0.1 V to 0.3 V
     - 429 Ω
   * - ota1 source chopper, PMOS 10 µm, two fingers
     - VDD − 0.3 V to VDD − 0.1 V
     - 709 Ω
   * - CMFB gate, 1 µm / 1 µm, L 1 µm
     - 0.4 V to 0.8 V
     - 37.1 kΩ
   * - switchcap2 sampling gate, 5 µm, L 1 µm
     - 0.4 V to 0.8 V
     - 7.2 kΩ
   * - switchcap2 P2 short, 10 µm, L 1 µm
     - 0.4 V to 0.8 V
     - 3.6 kΩ
   * - summer x1 gate, 2 µm, L 1 µm
     - 0.4 V to 0.8 V
     - 18.7 kΩ
   * - summer x2 gate, 1 µm, L 1 µm
     - 0.4 V to 0.8 V
     - 37.1 kΩ
   * - summer reset, PMOS 1 µm
     - VDD − 0.4 V to VDD − 0.28 V
     - 16.4 kΩ

Every time constant with its capacitor stays below 20 ns against about
115 ns of phase, and the switches in the settling path of the first
integrator (top plate, bottom plate to VSS) add 0.8 ns with C_S1.

Calibration tie
---------------

Calibration stored a different offset from the one in operation
   In calibration both plates of C_S1 must sample INN. The first cut tied
   the middle node of the INP T-switch to INN through a static 4 µm device,
   while the INN plate sampled through a 16 µm switch clocked by P1D, so the
   two plates saw different impedance and charge injection. A review run at
   ss_cold found the drift of x1 at 24.3 µV a clock with CAL high against
   5.5 µV with CAL low. The tie is now a replica of the INN half, 16 µm with
   two fingers, clocked by P1D AND CAL through the same NOR gate as the INP
   half, in switchcap1 and in the summer's C_U path (1 µm, clocked by P1
   AND CAL). ``integrator1_offset`` (schematic) gives a calibration error
   of 0.60 µV at tt and 1.76 µV at ss_cold.

Offset word moving with the shunt voltage
   The first ``integrator1_cal`` run found the drift in calibration moving
   by 7.6 µV to 8.9 µV when the shunt went from 0 to ±30 mV around ground,
   against the project's limit of 6 µV. With the replica tie and the
   benches started from an operating point, the same row reads 0.58 µV,
   1.45 µV and 0.55 µV at tt, ss_cold and ff_hot, and the low-side
   connection (INN on ground) 0.74 µV, 2.00 µV and 1.97 µV (schematic).
   The drift in calibration moves by 0.011 µV to 0.029 µV per mV of INN.
   The runs do not separate the share of the tie from that of the slow
   drift of the bias described below, which the first bench, started from a
   supply ramp and reading four segments of 16 clocks in turn, took in.

First integrator
----------------

Settling read from hold to hold
   The settling measurement took its final value 1 ns before P2 falls.
   Read against x1 held in the next P1, as the integrated charge is, the
   full-scale case at ss_cold took 88.4 ns with the 24-unit tail
   (``integrator1_step``, schematic), against the 85 ns that leaves margin
   for the drawn core. The top-plate switch kicks x1 by about 0.33 mV as P2
   falls, so the search ends 1 ns before that edge, and a phase still
   outside the band there reads as unsettled. The tail grew from 24 to 28
   units (140 µA at tt), which settles the full-scale case in 80.6 ns at
   ss_cold. A 26-unit tail gave 84.3 ns.

Chopper jump read as settling on the drawn core
   On the extracted first integrator at ff_hot, x1 moved by about 0.2 mV
   between the end of P2 and the hold in the next P1, with its sign set by
   the chopper phase, and the hold-to-hold measurement read 117 ns. The
   jump is the OTA's residual offset changing sign with the chopper, which
   the layout's small asymmetries give. It is not charge left to settle,
   and it came out the same at the end of every integrating phase while x1
   had stopped moving. With the bit alternating, the sign of each step
   followed the chopper phase, so the two could not be told apart. The
   settling bench now forces the pattern 1001, and the measurement fits the
   jump as the chopper's share plus a share that follows the step's sign,
   and takes only the chopper's share off the held value. On the extracted
   core the chopper's jump is 0.12 mV at tt, 0.05 mV at ss_cold and 0.22 mV
   at ff_hot, and settling takes 72.7 ns, 89.8 ns and 58.4 ns
   (``integrator1_step``, full-scale case). The schematic target of 85 ns at
   ss_cold was met with 80.6 ns before the layout, and the drawn core keeps
   10 ns to the 100 ns of the specification.

Output common mode after the wider tail
   Widening the tail to 28 units moved ota1's output common mode 8.8 mV
   above VCMO at tt and 10.9 mV at ff_hot (``ota1_loop``), because the
   CMFB reference still carried a sink finger's share of 75 µA. xmp1 now
   sets the share of 85 µA (3.46 µm), and the error is 0.8 mV at tt.
   After that change the operating point of the loop bench failed at
   ss_cold in one chopper state, and in one mismatch sample at tt. Nodesets
   for cmfb and vbn at their found values and a 1 TΩ shunt on every node fix
   both.

Leak of the integrator
   The drift of x1 under a forced bit depends on the mean level of x1, by
   about −860 ppm of x1 a clock at tt, −470 ppm at ss_cold and −910 ppm at
   ff_hot (``integrator1_transition``, schematic). The first fit of the
   charge per bit transition left this out, and read 13.1 µV at ss_cold
   because the patterns sat at different mean levels of x1. Fitted as a
   term of its own, the charge per transition is 1.6 µV, 2.4 µV and 1.3 µV
   at tt, ss_cold and ff_hot. Repeated bits that move the chopper phase
   in ``integrator1_offset`` alternate between 0 and 1, so that both modes
   see the same mean x1.

Slow drift of the bias after the operating point
   After the operating point, VCMI and VCMO move by several mV over more
   than 10 µs at ss_cold, because the C_S1 and C_S2 top plates dump charge
   on them every clock through the rppd divider, and the drift of x1 moves
   with them by up to 0.15 µV a clock per clock. The benches order their
   segments so that a linear drift cancels (normal, calibration,
   calibration, normal), and the bit-pattern bench fits it as a term.

Settling band set by each case's own step
   The settling band was 0.5 % of the step that each case makes. In the
   full-scale case (input at −FS against the bit) that step is 60.2 mV, so
   the band was 1 % of a full-scale DAC step, and the binding row read
   93.8 ns at ss_cold where the case needs 103.3 ns. ``measure/settling.py``
   now takes the DAC step from the zero-input case of the same run and
   judges every case against 0.5 % of it (0.151 mV), and a test holds a
   waveform that the relative band passes and the absolute band fails.

Shift of x1 between the phases read as settling
   With the 768 µm pair, ``integrator1_step`` at ff_hot read 117.2 ns, the
   whole phase, although x1 moved by less than 1 µV in the last 10 ns of
   every integrating phase. From the end of P2 to the hold in the next P1,
   x1 jumped by ±0.43 mV with the chopper and by a further 0.13 mV in every
   phase, whatever the step (0.08 mV on the landing's ota1). That shift is
   the OTA's unchopped offset and the switch charge as P2 opens, which x1
   shows differently in P2 and in P1. It is an offset, which calibration
   removes, and it no longer fits in the 0.15 mV band. The measurement now
   fits the jump as a constant, a chopper share and a share that follows the
   step's sign, takes the first two off the held value, and prints the
   constant (``hold_shift_*_uv``). A step still short when P2 ends follows
   its sign and stays in, and a test holds both cases. Read the old way, the
   same runs give 76.5 ns, 91.4 ns and 117.2 ns at tt, ss_cold and ff_hot,
   and read the new way 66.6 ns, 82.9 ns and 53.7 ns (extracted, full-scale
   case). The shift is 97 µV, 67 µV and 129 µV. Note that a step that falls
   short in one direction only also moves the constant, so half of such a
   shortfall is taken off with it.

Speed for the absolute band
   Fitted against the rate of change of x1, the settling on the drawn core
   is one pole with τ = 14.6 ns at ss_cold from 30 ns to 105 ns into the
   phase, and the full-scale case adds about 4.6 ns of slewing, when the
   pair's current swing cuts off one 10.6 µA cascode branch. The time
   constant is C/(β·Gm) with about 19 pF of C/β, of which the output
   capacitance counts 2.1 times its value and the virtual ground once.
   switchcap1's outputs carried 730 fF each, the CMFB capacitors 300 fF in
   P2, and the Metal4 straps of the bottom plates ran under the plates of
   other nets. Each change below was run alone from the layout with the
   balanced clock coupling (``integrator1_step`` at ss_cold, extracted,
   zero-input and full-scale cases, read with the shift between the phases
   still counted, see above):

   .. list-table::
      :header-rows: 1

      * - Change
        - Zero input (ns)
        - Full scale (ns)
        - Supply at tt
      * - Balanced clock coupling, 384 µm / 0.35 µm pair, 28-unit tail
        - 90.8
        - 103.2
        - 215.7 µA
      * - CMFB capacitors 75 fF, bottom-plate straps 0.2 µm wide
        - 89.0
        - 101.6
        - same
      * - as above, pair 288 µm / 0.25 µm
        - 89.9
        - 102.8
        - same
      * - as above, pair 384 µm / 0.25 µm
        - 87.1
        - 100.1
        - same
      * - as above, pair 384 µm / 0.2 µm
        - 87.4
        - 100.8
        - same
      * - as above, pair 480 µm / 0.25 µm
        - 85.3
        - 98.3
        - same
      * - as above, pair 576 µm / 0.25 µm
        - 84.2
        - 97.1
        - same
      * - as above, pair 576 µm / 0.2 µm
        - 85.2
        - 98.4
        - same
      * - as above, pair 768 µm / 0.25 µm
        - 83.2
        - 95.7
        - same
      * - as above, pair 768 µm / 0.3 µm
        - 83.2
        - 95.4
        - same
      * - as above, pair 960 µm / 0.25 µm
        - 84.1
        - 96.1
        - same
      * - pair 384 µm / 0.25 µm, PMOS sources of 20 µA
        - 86.0
        - 97.5
        - +10 µA
      * - pair 384 µm / 0.35 µm, 32-unit tail
        - 81.4
        - 94.5
        - +20 µA
      * - pair 384 µm / 0.25 µm, 32-unit tail
        - 79.4
        - 92.8
        - +20 µA
      * - pair 768 µm / 0.3 µm, 30-unit tail
        - 79.2
        - 91.4
        - +10.6 µA

   A wider pair pays for its gate and drain load up to about 768 µm at
   ss_cold, and tail current buys about twice the settling of the same
   current in the PMOS sources. The design takes the last row. Its 10.6 µA
   come from ota2, whose current was halved (see Second OTA), and the
   supply current at tt is 217.0 µA (``modulator_dc`` in the clean-clone
   CI run at b14875b). The bottom-plate straps of the
   first run were 0.5 µm wide, and 0.2 µm cut 74 fF from each output.

Time step too small at ff_hot with the faster ota1
   In the clean-clone CI run at b14875b, three ff_hot transients stopped
   with 'timestep too small' on the supply node: the whole-modulator run of
   ``modulator_dc`` 14.25 µs in, ``integrator1_transition`` 5.01 µs in, and
   the offset run of mismatch sample 3 in the model bench 0.26 µs in. The
   same benches ran at ff_hot on the landing's ota1, and ``integrator1_step``,
   ``integrator1_offset`` and ``integrator1_cal`` run at ff_hot on this one,
   so the 768 µm pair and the 30-unit tail are the likely trigger. The cause
   is not yet found. By hand, the offset deck of sample 3 completed with a
   relative tolerance of 5e-5 instead of 1e-4 (181 s of analysis), where
   gmin = 1e-15 S and maxord = 2 stopped at the same instant, and
   ``integrator1_transition`` at ff_hot completed with 5e-5 in 571 s and gave
   2.60 µV. The tighter tolerance has no convergence table yet and was not
   tried on the whole modulator, so it is not adopted, and the rows that
   these runs feed stand in ``signoff/pending``.

First integrator layout
-----------------------

Substrate ties in the sink rows
   Each of the four rows of sink fingers (xmna and xmnb, 2.5 µm / 2 µm) is
   split around a ptap1 in its middle, and each half holds its own ABBA or
   BAAB group with a dummy at both ends. With ties only at the row ends,
   the middle of the two lowest rows lay more than 20 µm from a substrate
   tie, against LU.b, which asks this of every part of the N+ Activ. The
   split widens ota1 from 69.5 µm to 70.4 µm.

Fingers simulated one by one
   Magic's netlist of the drawn cells lists every finger as a device of its
   own, 295 in ota1 (58 in the schematic) and 206 in switchcap1, with 16
   shorted dummy transistors and 60 dummy capacitors between VSS and VSS.
   The whole modulator took 4,587 s to 4,743 s of analysis a corner on it,
   twice the schematic's time. ``layout/reduce.py`` now merges the parallel
   fingers of one size into one device with ``ng`` set to their count and
   the junction areas summed per net, and drops devices whose terminals are
   all one net. Every wiring capacitance stays. ``make layout`` writes the
   merged netlists to ``build/layout``, and the sign-off simulates them
   (``extracted``) after matching them to the schematic and to Magic's
   capacitance. On the first layout, the first-integrator testbenches then
   ran in about 0.4 of their earlier time (``integrator1_offset`` 97 s against
   242 s at tt).

Calibration drift following INN on the drawn core
   On the first extracted layout the drift of x1 in calibration moved by
   0.83 µV per mV of INN at tt, so ``cal_input_short`` read 12.9 µV, and
   ``cal_error`` read 7.09 µV at tt (``integrator1_cal`` and
   ``integrator1_offset``, extracted, merged netlist). The cause was the
   order of the Metal2 tracks in the switch channel. The bn track ran next
   to the tn track for 132 µm, while one track lay between bp and tp, so the
   bottom plates coupled to their top plates by 54.7 fF on the INN side and
   37.9 fF on the INP side. In calibration both bottom plates swing with
   INN, and the difference of 16.8 fF acts as a mismatch of C_S1 against
   the common mode. Three layouts were tried, each judged at tt first.

   1. Tracks of each P and N pair ordered as mirror images, with the
      unpaired nets at the edge. The bottom plates balanced within 0.2 fF,
      but tn still ran to its switch on the left half and passed 0.68 fF
      from the gcal track, which falls after the top plate opens in every
      calibration clock. ``cal_error`` read 22.3 µV.
   2. As 1, with the top-plate and DAC switches placed as mirror images and
      the calibration gates in the middle of the row. The gcal coupling
      went, but tp now ran beside the VSS track, which covers only the left
      half, so the top plates had 177 fF and 134 fF to VSS. Each top plate
      then took a share of the slow drift of VCMI that the other did not,
      and the four segments of the offset bench moved by up to 86 µV.
      ``cal_error`` read 79.5 µV and ``cal_input_short`` 43.1 µV.
   3. As 2, with each top-plate track placed between its own virtual ground
      and its own bottom plate, and the unpaired and gate nets in the middle
      of the channel. The total capacitance of the two top plates now
      differs by 0.6 fF and that to their bottom plates by 0.02 fF.
      ``cal_error`` reads 3.72 µV, 3.34 µV and 4.44 µV at tt, ss_cold and
      ff_hot, ``cal_input_short`` 5.22 µV, 4.68 µV and 5.54 µV, and the
      drift in calibration moves by 0.22 µV to 0.32 µV per mV of INN. This
      layout is kept, and ota1's channels follow the same order for its
      pairs. The extra 17 fF on the INP top plate and the DAC
      tracks near the top plates slow settling by 3 ns to 4 ns (75.9 ns,
      93.8 ns and 61.3 ns at tt, ss_cold and ff_hot, ``integrator1_step``)
      and raise the DAC step at zero input to 30.25 mV at tt. The charge per
      bit transition is 3.73 µV, 2.81 µV and 3.76 µV
      (``integrator1_transition``).

   The offset before calibration grew from about −10 µV to 92 µV to 155 µV
   with layout 3, mostly from 0.53 fF between tn and the P1DB track above
   it, which calibration removes.

Input common mode at the ends of its range
------------------------------------------

``make common-mode`` runs ``integrator1_offset``, ``integrator1_step`` and
``integrator1_cal`` with the input common mode at −0.1 V and 0.1 V at every
corner, on the schematics with the 28-unit tail and the first sink
reference (before the layout was adopted). Settling moved by at most 1.1 ns
against the runs at 0 V. In operation the offset moved by about −0.02 µV per
mV of common mode at tt (2.86 µV at −0.1 V, 0.57 µV at 0 V, −0.86 µV at
0.1 V).

Calibration error with the input at −0.1 V at ff_hot
   At ff_hot with the input common mode at −0.1 V, the calibration error
   was 7.93 µV, the shift of the calibration drift with ±30 mV on the
   shunt 10.0 µV, and with the low-side connection 6.62 µV, against the
   project's 6 µV. The same figures at 0.1 V were 0.15 µV, 2.60 µV and
   3.47 µV. At that corner the bottom plates sit below VSS in P1, and the
   24 µm VSS ties leak. Two attempts on the ties did not move the
   calibration error: 8 µm ties gave 9.13 µV and 0.3 µm long ties 8.49 µV
   (``integrator1_offset`` at ff_hot, −0.1 V, schematic), so the leak of the
   ties is not its cause. The case is open and stands in
   ``signoff/pending``.

Time step at ff_hot with the input at 0.1 V
   ``integrator1_step`` at ff_hot with the input common mode at 0.1 V
   stopped at a CLK edge 1.76 µs in with 'timestep too small' on vdd, even
   with every node shunted by 1 TΩ. On the extracted first integrator
   (layout 3) the same run finishes, and settles in 64.3 ns.

Calibration rows at −0.1 V on the drawn core
   ``make common-mode`` on the extracted first integrator (layout 3) gives
   a calibration error of 3.9 µV to 5.2 µV at every corner and both ends,
   and settling of 98.3 ns at ss_cold and 0.1 V, the worst case, against
   the 100 ns limit. At −0.1 V the shift of the calibration drift with
   ±30 mV on the shunt is 6.23 µV, 5.62 µV and 11.9 µV at tt, ss_cold and
   ff_hot, and with the low-side connection 6.25 µV, 6.90 µV and 14.2 µV,
   against the project's 6 µV. At 0.1 V they are 4.3 µV to 4.7 µV and
   0.55 µV to 2.2 µV. The drift in calibration moves by 0.73 µV per mV of
   INN at ff_hot and −0.1 V, against 0.30 µV at 0.1 V, so the sensitivity
   grows where the plates go below VSS. A third attempt stacked each VSS
   tie as two 48 µm devices in series, which cuts the subthreshold leak of
   the off tie. With the switchcap1 schematic and the extracted ota1 at
   ff_hot and −0.1 V, the calibration error went from 8.37 µV to 7.47 µV,
   but the shift with ±30 mV on the shunt went from 7.46 µV to 8.90 µV and
   with the low-side connection from 9.23 µV to 13.5 µV, so the stacked
   ties were not adopted. The case stands in ``signoff/pending``.

Both ends on the faster core
   ``make common-mode`` on the core with the 768 µm pair and the 30-unit
   tail (b14875b, extracted) settles within 83.6 ns at every corner and
   both ends. At −0.1 V the shift of the calibration drift with ±30 mV on
   the shunt is 6.65 µV, 5.01 µV and 13.6 µV (tt, ss_cold, ff_hot), and
   with the low-side connection 11.7 µV, 11.0 µV and 21.9 µV, worse than on
   the landing's core. At 0.1 V they are 4.5 µV to 5.8 µV and 2.5 µV to
   4.4 µV. The calibration error is 3.5 µV to 4.9 µV except 6.19 µV at
   ff_hot and 0.1 V. ota1's output common mode in the transient stands
   17.6 mV, 15.7 mV and 21.6 mV above VCMO at −0.1 V and 15.5 mV, 11.7 mV
   and 16.4 mV below it at 0.1 V, likely because the OTA inputs move with
   the input common mode when the plates return to VSS, which no run has
   isolated yet. These stand in
   ``signoff/pending``.

Open switches below VSS
   A junction does not explain the rows. ``switch_leak`` at ff_hot (an
   operating point of single switches with their gate and bulk on VSS)
   gives 0.49 pA for a 16 µm switch with both terminals at −0.1 V. Its
   channel does: with one terminal at −0.13 V and the other at −0.1 V it
   passes 241 nA, because the lower terminal acts as a source 0.13 V below
   the gate. With 30 mV the other way it passes 109 nA, and a 24 µm VSS tie
   with its plate at −0.1 V passes 258 nA. The VSS ties leak
   alike into both plates, which in calibration are driven from INN through
   equal paths, so their leak cancels to first order, and resizing them
   could not help. The open INP switch is different. It has INP on one side
   and ip, held on INN through xscal, on the other, so the shunt voltage
   drives its current through xscal into the plate that samples INN. The
   low-side connection with INP at −0.13 V is the worst case. The shift is
   not linear in the shunt voltage, because the current grows exponentially
   with the lower terminal.

INP switch as a T of its own
   The first change of structure split the INP switch into two 32 µm switches
   in series (together one 16 µm switch), with their middle node im held on
   INN by a static 2 µm switch while CAL is high. The open half next to ip then had almost no
   voltage across it, and the current of the half next to INP went to INN
   outside the sampling path. The replica xscal was unchanged, so the INP
   plate sampled INN through the same impedance as before, and the NOR that
   drives gsel was four times larger for 64 µm of gate.
   The change removed the INP term (table below). On the drawn core at
   −0.1 V the low-side figure that remains comes from a drift per clock
   that itself falls by about 0.4 µV every clock, which the calibration
   bench, with its low-side segments last, does not cancel. The drift in
   calibration still moves by 0.14 µV to 0.23 µV per mV of INN. Only the
   capacitance of a top plate to fixed nodes carries charge when the plate
   moves from VCMI to its OTA input, and the top plates' capacitance to VSS
   differs by 4.1 fF (133.3 fF and 129.2 fF). With the plates returned to
   VSS, the OTA inputs sit about 0.9 times the input common mode away from
   VCMI, on the other side (0.09 V above it at −0.1 V), so every move of
   the sampled common mode reaches the difference.

Bottom plates returned to INN
   The second returned the plates to INN in P2 instead of VSS,
   together with the T of the INP switch. The OTA inputs then settle at
   VCMI at every input common mode, and in calibration neither open tie has
   a voltage across it. With the ota1 of 1d2b7c4 the calibration rows were
   met at every corner and both ends of the range (table below), and the
   calibration error fell from 4.13 µV to 2.81 µV at ff_hot and −0.1 V.
   But ``integrator1_step`` at ff_hot and −0.1 V stopped 3.76 µs in with
   'timestep too small' on vdd, where the core at 1d2b7c4 and the INP T
   alone finish in 71.0 ns and 70.5 ns. With the faster ota1 (768 µm pair,
   30-unit tail) at input common mode 0, x1 jumped by about 1 mV in P1 at
   ff_hot and never entered the band (117.2 ns in ``integrator1_step``),
   and ``low_side_shift`` read 6.97 µV at ff_hot against 6 µV
   (``integrator1_cal``, extracted). In operation the ties would also draw
   the common-mode share of the sampled charge from INN, and with the
   input below VSS the open tie of the INP plate leaks in proportion to the
   shunt voltage, a gain error at ff_hot that no bench measures yet. The
   change was not adopted, and the plates still return to VSS.

   Two other returns were rejected. Shorting the plates to each other
   through the two ties, with their middle node held on VSS in P1 only,
   leaves the common mode of the OTA inputs without a reference. At ff_hot
   and −0.1 V the calibration error went to 45.4 µV and the output common
   mode to −10.7 mV, although the shifts were 4.41 µV and 1.43 µV and
   settling at ss_cold took 85.1 ns and 100.8 ns.
   Shorting the plates through one 24 µm switch and returning the INN
   plate to INN through another gave 5.36 µV and 5.13 µV and slowed the
   settling at ss_cold by 3.7 ns (92.5 ns and 106.9 ns).

The runs are ``signoff sim signoff/seishuntmod.toml BENCH --corner CORNER
--at vcm=VCM --samples 0`` on the extracted first integrator. The reference
is the core at 1d2b7c4. The first two rows use the switchcap1 schematic
with the extracted ota1, and every run uses the ota1 of 1d2b7c4. Settling gives ``settle_zero_ns`` and
``settle_full_ns`` of ``integrator1_step``. Note that the reference itself
settles in 103.2 ns at ss_cold in these runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference
     - INP T
     - INP T, plates to INN
   * - ``cal_shift_uv``, ff_hot, −0.1 V, schematic
     - 4.84
     - 3.29
     - not run
   * - ``low_side_shift_uv``, ff_hot, −0.1 V, schematic
     - 5.27
     - 0.71
     - not run
   * - ``cal_shift_uv``, ff_hot, −0.1 V
     - 11.2
     - 3.53
     - 3.35
   * - ``low_side_shift_uv``, ff_hot, −0.1 V
     - 14.3
     - 9.34
     - 1.20
   * - ``cm_per_mv_cal_uv``, ff_hot, −0.1 V
     - 0.65
     - 0.23
     - 0.14
   * - ``cal_shift_uv``, tt, −0.1 V
     - not run
     - 4.47
     - 3.93
   * - ``low_side_shift_uv``, tt, −0.1 V
     - not run
     - 6.14
     - 0.79
   * - ``cal_shift_uv``, ss_cold, −0.1 V
     - not run
     - 4.62
     - 4.03
   * - ``low_side_shift_uv``, ss_cold, −0.1 V
     - not run
     - 5.81
     - 0.95
   * - ``cal_shift_uv``, ff_hot, 0.1 V
     - not run
     - 3.98
     - 3.14
   * - ``low_side_shift_uv``, ff_hot, 0.1 V
     - not run
     - 3.69
     - 1.77
   * - ``cal_shift_uv``, tt, 0.1 V
     - not run
     - not run
     - 4.44
   * - ``low_side_shift_uv``, tt, 0.1 V
     - not run
     - not run
     - 2.17
   * - ``cal_shift_uv``, ss_cold, 0.1 V
     - not run
     - not run
     - 3.48
   * - ``low_side_shift_uv``, ss_cold, 0.1 V
     - not run
     - not run
     - 0.53
   * - ``cal_error_uv``, ff_hot, −0.1 V
     - 4.13
     - not run
     - 2.81
   * - ``cal_error_uv``, tt, 0 V
     - not run
     - not run
     - 2.79
   * - ``out_cm_error_mv``, ff_hot, −0.1 V
     - 13.9
     - not run
     - −10.8
   * - settling, ss_cold, 0 V (ns)
     - 90.8, 103.2
     - 90.1, 102.6
     - 88.4, 101.8
   * - settling, ss_cold, 0.1 V (ns)
     - not run
     - not run
     - 88.3, 101.9
   * - settling, ff_hot, −0.1 V (ns)
     - 63.7, 71.0
     - 63.0, 70.5
     - stopped
   * - settling, ff_hot, 0.1 V (ns)
     - not run
     - not run
     - 64.4, 72.5
   * - settling, tt, 0 V (ns)
     - 77.2, 87.2
     - not run
     - 75.5, 85.7

Real-number model
-----------------

The model (``model/modulator.sv``) takes its parameters from block runs at
the run's corner, made by ``model/params.py`` inside the bench that uses them:
ota1 and ota2 gain, closed-loop bandwidth and ``.noise`` (``model/*_params.sp``),
the comparator's switching point on a slow ramp, and the offsets of the first
integrator in both modes from ``benches/integrator1_offset.sp`` with the run's
mismatch sample. kT/C comes from the drawn C_S1 and C_D1, counted in the
switchcap1 netlist that the run simulates, and the corner's unit capacitance.

Flicker noise read as white
   The first cut took ota1's density at 1 MHz as its white noise. At ff_hot
   the flicker of the input pair is still 3.7e-17 V²/Hz there, more than the
   2.0e-17 V²/Hz of white noise, so the OTA's sampled noise read 2.23 µV in
   band and the SNDR 73.7 dB at ff_hot (model bench, extracted). The script
   now splits each share into W + K/f from the spot densities at 1 kHz and
   1 MHz, which gives 1.32 µV and 75.4 dB. The split assumes a 1/f slope
   between the two points.

Device noise counted twice
   ngspice lists each device's output noise and then each of its sources
   under the same prefix, so the first sum of ota1's devices came to twice
   the total. The script keeps the shortest name of each device, and a test
   case holds a device with its sources.

Kit models missing in the script's decks
   ngspice started by the parameter script found no PSP model, because the
   kit's compiled device models are loaded by a start-up file. The script
   writes a ``.spiceinit`` with the kit's ``osdi`` lines and one thread into
   each run folder.

Comparator ramp stopped
   The comparator's offset ramp stopped with 'timestep too small' on the
   comparator's supply at a LATCH edge. The deck now feeds both supplies
   through 1 Ω and 10 pF and shunts every node with 1 TΩ, as the other
   transient decks do.

State read past the end of the run
   The whole-modulator command read the integrator states up to clock 320,
   110 ns beyond the end of the 80.01 µs run, and failed after 1,958 s of
   simulation at tt. It now reads clocks 64 to 319.

Model and transistors at +15 mV
   The agreement is 0, 0 and 0.0039 (one bit in 256) at tt, ss_cold and
   ff_hot in the CI run at 0f564c4. Started from the transistor run's
   x1 = −22.76 mV, x2 = −3.31 mV, last bit and chopper phase at clock 64
   (tt, extracted), the model repeats the
   transistor bitstream exactly for 24 clocks, then differs at a marginal
   decision. Over clocks 64 to 319 both give 192 ones. The model runs
   without noise there, because the transistor transient is noiseless.

Recorded runs of ``make model-sweeps``
   These ran at commit 0f564c4. The runs add the charge per bit transition
   and the integrator leak from ``benches/integrator1_transition.sp`` and the
   change of the calibration drift with INN from ``benches/integrator1_cal.sp``
   to the model. At tt, ss_cold and ff_hot (extracted first integrator, one
   seed), beside the sign-off run at the same commit:

   ==========================================  ========  =======  =======
   Figure                                      tt        ss_cold  ff_hot
   ==========================================  ========  =======  =======
   SNDR, sign-off parameters (dB)              75.8      76.6     75.4
   SNDR with E and the INN term (dB)           75.4      76.3     75.1
   SNDR without chopping (dB)                  65.4      66.9     61.2
   E, charge per transition (µV)               3.38      2.72     3.76
   Integrator leak (ppm a clock)               254       157      496
   DC sweep, reading less input, ±29 mV (µV)   114-121   87-94    148-158
   Overload recovery from +35 mV (clocks)      9         5        13
   ==========================================  ========  =======  =======

   The charge per transition costs about 0.3 dB. Without chopping, the input
   pair's flicker noise takes the SNDR 7 dB to 13 dB below the limit, as
   the design review's first finding expected. The DC sweep is linear from
   −30 mV to +30 mV, and pins beyond ±31 mV.

Offset run stopped in the planted fault
   With C_S1 drawn with 12 or 8 units a side (the fault ``cs1_eight_units``),
   the offset run stopped at ss_cold 3.1 ns into the transient, with
   'timestep too small' on vdd, just after the operating-point paths open.
   The fault then left the ``sndr`` row without a figure at ss_cold, which
   signoff does not count as a catch. Each of a tighter relative tolerance
   (5e-5), trapezoidal integration, a 0.1 ns step limit and gmin = 1e-14 S
   took the run past that point. A retry of a stopped run with the tighter
   tolerance was tried in the parameter script and removed, because signoff
   voids a run whose output shows an ngspice error, and the first attempt's
   error would stand. The first-integrator fixture now sets gmin to 1e-14 S,
   with which the fault's run finished in 107.5 s of analysis against 111.8 s
   for the design's own run. The change moved the first-integrator figures
   by up to 0.35 µV (sign-off runs before and after the change): calibration error 3.72,
   3.34, 4.44 µV to 3.65, 3.84, 4.46 µV, charge per transition 3.73, 2.81,
   3.76 µV to 3.38, 2.72, 3.76 µV, at tt, ss_cold and ff_hot.

Calibration logic
-----------------

Signed ports in the flow
   With ``offset_word`` and ``count`` declared as signed ports, Yosys wrote
   ``output signed [15:0]`` into its netlist and OpenSTA stopped at the
   flow's first step with a syntax error (STA-0171). The ports are plain
   vectors that carry two's-complement values, and the testbenches read them
   as signed.

Fault of the logic not caught once
   A first copy of the project with the logic fault applied gave no
   failures after ``make model-build``. A second copy, whose build compiled
   the testbench afresh, gave 9 failures in the first run alone. The cause
   was not pinned down, so the fault's build removes ``build/model`` before
   ``make model-build``.

Testbenches
-----------

Larger step limit for the whole modulator
   A 0.5 ns step limit with breakpoints 3, 6, 10 and 15 ns after each CLK
   edge (two extra bench pulse sources, each driving only a 1 kΩ resistor)
   ran the whole modulator in 0.76 of the CPU time of the 0.2 ns run over
   100 clocks at ss_cold, but 16 of the 100 bits differed, the first at
   clock 28. x1 picked up 0.1 mV to 0.2 mV at clocks 4 to 7, outside the
   guarded edges, which a marginal decision later turned into a different
   bit. The set-up was not adopted, and was not tried at tt or ff_hot.

Start-up fault at ff_hot
   The planted fault ``startup_disconnected`` puts the drain of the
   start-up kick on ngate. ``bias_startup`` then fails at tt and at
   ss_cold, but at ff_hot the core starts during the 1 µs ramp without the
   kick, in 0.39 µs, so that corner passes with or without it.

Time step too small on the supply node
   Transient runs of the integrator and of the whole modulator stopped with
   'timestep too small' on the supply node at clock edges, at ff_hot and at
   tt, whenever the largest time step was above 0.2 ns or the relative
   tolerance was looser than 1e-4. The bench clock then drove the clock
   generator's 3 fF input through 100 Ω. The transient benches now give the
   supply 100 pF of package decoupling and the clock pin 0.5 pF of pad and
   wire capacitance, and they keep a 0.2 ns step limit. With these the first
   integrator's testbenches run at every corner, but the whole modulator at
   ff_hot still stopped at a CLK rising edge 41.25 µs into its 80 µs run.
   Three variants of that run at ff_hot were tried: 1 TΩ from every node to
   ground (``rshunt``), the same at 100 GΩ with a tighter absolute current
   tolerance, and a 0.1 ns step limit. The first two finished with 192 ones
   in 256, and the third was stopped unfinished because it ran at half the
   speed. ``benches/modulator_dc.sp`` now sets ``rshunt`` to 1e12, which
   loads each node with 1 pA per volt.

Operating point of the switched-capacitor benches
   The transient benches of the first integrator start from an operating
   point, with bench-only DC paths for the virtual grounds and the CMFB
   nodes. Through 1 GH inductors, these paths carried the 3.9 nA of gate
   leakage of ota1's input pair found at the operating point on into the
   transient as a fixed current into each virtual ground. The paths are now
   switches that open 1 ns into the transient. A CLK edge at t = 0 stopped
   the first step with 'timestep too small', so CLK starts 10 ns in, and
   the first-integrator benches shunt every node with 1 TΩ as the whole
   modulator does, because ``integrator1_offset`` stopped at a CLK edge at
   ff_hot without it.

Rows of one printed time
   The whole modulator at ff_hot wrote three rows at 29.876 µs that print
   the same time with ten digits, because ngspice took steps shorter than
   that near a breakpoint, and the density measurement refused the
   waveform as one whose time does not increase. The reader now keeps the
   last of rows that print the same time, and still fails where time goes
   back.

CPU time missing from the logs
   ``rusage totanalysis`` prints nothing in ngspice 45. Every deck prints
   its analysis time with ``rusage time``.

Measure results not visible to the control section
   Results of ``.meas`` lines in the netlist were printed but could not be
   used in ``let`` expressions of the control section, and ``v(a,b)`` was
   not accepted by ``.meas``. The calibration testbench measures each node
   with ``meas`` inside the control section.

Shorter first-integrator offset run
   To save CPU time in the model's 33 runs, the offset run was cut from 15 to
   13 clocks (normal, calibration, calibration, normal at clocks 2, 5, 8 and
   11, one repeated bit). Its calibration error rose from 3.72, 3.34 and
   4.44 µV to 7.01, 6.09 and 6.15 µV at tt, ss_cold and ff_hot, and the
   chopper-correlated drift from 5.3 µV to 8.8 µV at tt, because x1 sat a
   full DAC step apart in the two segments of each mode. The 15-clock run is
   kept.

Step limit of the offset run
   Also for CPU time, the offset run's step limit was raised from 0.2 ns.
   Against a 0.1 ns run (136 s of analysis at tt), the calibration error
   was 3.77 µV at 0.1 ns, 3.72 µV at 0.2 ns, 3.22 µV at 0.3 ns (85 s) and
   3.14 µV at 0.4 ns (73 s) at tt, and 4.58, 4.44 and 4.12 µV at ff_hot for
   0.1, 0.2 and 0.3 ns. The 0.2 ns limit is kept, because a larger one moves
   the calibration error by half a microvolt.

CPU time of the CI run
   The clean-clone CI run at 0f564c4 took 325 CPU minutes against the 200
   allowed. The whole modulator takes 154 of them and the model's 33 runs
   90, of which 82 go to the first-integrator offset run that each model run
   must make with its own mismatch sample. An earlier run of the same benches
   on another machine gave the same figures in 239 CPU minutes, with the
   whole modulator at 112 and the model at 67. Three attempts were recorded:
   merged parallel fingers in the extracted netlists (whole modulator at tt
   from 4,653 s to 1,940 s alone), a 13-clock offset run and a larger step
   limit (both above, rejected for the error they added). Moving the 10
   sampled offset runs into the model bench saved the 19 CPU minutes that
   they took as a bench of their own.
