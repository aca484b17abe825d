Design review
=============

The plan of the modulator was reviewed against its specification before any
design work, by reading and hand calculation, with one single-device ``.noise``
run for the first finding. A second review of the plan added two cases
(C1 and C2). The first transistor-level cut was then reviewed by reading its
netlists and benches and by short variant runs, which gave cases R1 to R10.
The signed-off design was reviewed the same way, which gave cases R11 to
R17, of which R11, R12 and R17 concern the drawn first integrator and the
OTAs and are listed here. The table keeps each failing case, its severity, the fix and the
test or run that covers it. Where a covering run is left out of CI, the
item stands in ``signoff/pending`` and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An unchopped PMOS input pair (W = 240 µm, L = 0.5 µm, tt) gives about
       5.3 µV of flicker noise in 150 Hz to 5 kHz against a 2.7 µV total, and
       the area that would cut it to 1 µV drops the feedback factor below 0.3.
     - blocking
     - ota1 is chopped at fs/2 (see C1 for where the switches sit).
     - ``benches/ota1_noise.sp`` (an unchopped ``.noise`` estimate, no row);
       the ``sndr`` row on the model (``model/bench.py``) at every corner; the
       model run without chopping in ``make model-sweeps``, recorded in the
       design notes.
   * - 2
     - Settling had no margin at ss_cold once the DAC step through C_I1, the
       top-plate switch, the P2D delay and two-pole settling were counted.
     - blocking
     - τ ≤ 16 ns at ss_cold measured from P2D, phase-margin target 75°,
       weak-inversion bias core, gm1 ≥ 1.3 mS at tt, R_on·C_S1 ≤ 1 ns.
     - ``integrator1_settling`` on ``benches/integrator1_step.sp`` at every
       corner; ``make crossings`` outside CI, recorded in the design notes.
   * - 3
     - A loop bench that returns βA reads 56.4 dB for a 63 dB OTA, and with no
       DC path at the virtual grounds and the CMFB node the operating point is
       singular or parks the outputs at a rail.
     - serious
     - gain_db is the OTA's own gain at its pins, margins come from the loop
       gain, bench-only DC paths above 1 TΩ and a common-mode servo, and the
       deck prints nothing unless the output common mode is within 10 mV of
       VCMO.
     - ``ota1_loop`` and ``ota2_loop`` rows, with the decks' own common-mode
       check.
   * - 4
     - In the hold phase β rises to 0.93 and the load falls to 2.7 pF, so 60°
       in the integrating phase leaves about 29°.
     - serious
     - Hold-phase margin held at ≥ 45°, designed for ≥ 55°.
     - ``ota1_hold_phase_margin`` and ``ota2_hold_phase_margin``.
   * - 5
     - A floating bottom-plate short gives the OTA input common mode no DC
       path, so after a supply ramp it sits near 0.57 V and the tail is in
       triode during the density window.
     - serious
     - The P2 short of C_S1 is tied to VSS and that of C_S2 to VCMO.
     - ``modulator_dc`` from a supply ramp at every corner; the run at an
       input common mode of −0.1 V and 0.1 V is pending.
   * - 6
     - At ss_cold a minimum-length switch has about 0.6 V of threshold against
       0.54 V of drive at mid-rail, and a 0.6 V DAC midpoint was worse.
     - serious
     - Transmission gates of L ≥ 1 µm for 0.4 V to 0.8 V, references at
       VREFP = 0.3 V and VREFN = 0 V with NMOS DAC switches.
     - ``make switch-ron`` (on-resistance sweep at ss_cold, recorded in the
       design notes); ``density_15mv`` at ss_cold.
   * - 7
     - SNDR at ff_hot taken with typical capacitors; with bcs capacitors and
       the (C_S1 + C_D1)/C_S1 referral the margin fell to 0 to 0.5 dB.
     - serious
     - C_S1 = C_I1 = 13.2 pF, budget restated at ff_hot (75.0 dB), distortion
       below −85 dBc.
     - ``sndr`` row at every corner, with kT/C from the drawn C_S1 and C_D1
       and the corner's unit capacitance, and the OTA noise from ``.noise``
       at the corner (``model/ota1_params.sp``, ``model/ota2_params.sp``).
   * - 8
     - The DAC step alone kicks 12.4 mV a side, and \|u − y\| = 2 FS kicks
       25 mV, which cuts off the output branches for a few ns. A bench with
       the bit alternating at zero input never shows it.
     - minor
     - The settling bench adds −FS input against +FS. The model carries
       linear settling from ota1's closed-loop bandwidth and clips at the
       OTA swing, but takes no slew limit, because the 60 mV step settles
       only 2.3 ns later than the 30 mV step at tt (75.9 ns against 73.6 ns).
     - ``integrator1_settling``, both cases of ``benches/integrator1_step.sp``.
   * - 9
     - The DAC level equals FS, so +30 mV with +0.5 mV of offset overloads the
       loop and the window count pins.
     - minor
     - The datasheet states the linear range and the overload recovery.
     - Model DC sweep from −35 mV to 35 mV and the overload-recovery run
       (``make model-sweeps``), recorded in the design notes and the
       datasheet.
   * - 10
     - The agreement limit of 0.01 is 2.56 counts in 256, while random start
       states alone spread the count by 2.
     - minor
     - The model starts from the transistor run's x1 and x2 at clock 64.
     - ``model_agreement`` on ``benches/modulator_dc.py``, which starts the
       model from the transistor run's x1, x2, last bit and chopper phase at
       clock 64.
   * - 11
     - At 85 °C, with 20 mV across the shunt in calibration, the open INP
       switch leaks about 16 µV into the offset word.
     - minor
     - The INP switch is a T-switch whose middle node is tied to INN while CAL
       is high.
     - ``cal_input_short`` on ``benches/integrator1_cal.sp`` at every corner,
       with the input common mode at 0 (see C2); the run at −0.1 V of common
       mode is pending.
   * - 12
     - A 10 × 10 array cannot hold 82 units and a dummy ring.
     - minor
     - 12 × 12 array, 84 units used, full dummy ring.
     - LVS of switchcap1 in ``signoff/integrator1.toml`` and the layout
       plot; the planted fault ``cs1_unit_on_ci1``.
   * - 13
     - Model runs take 1 to 2 minutes each, and the whole CI run 130 to 215
       CPU minutes.
     - minor
     - The model is built once before sign-off, and the fault that moves a
       model figure names the SNDR row.
     - CI duration and each bench's CPU time recorded in the README; the
       model is built by ``make model-build``, and the fault
       ``cs1_eight_units`` names the ``sndr`` row.
   * - C1
     - Choppers at the gates and at the folding nodes leave the PMOS output
       sources (and the NMOS sinks, if the switches sit in the pair's drains)
       unchopped. Two 10 µm² sources add about 2.1 µV against 0.3 µV
       budgeted, which takes the ff_hot SNDR from 75.0 dB to 72.9 dB, and a
       model that chops all of ota1's flicker noise hides it.
     - serious
     - The second chopper sits between each folding node and its NMOS
       cascode, so the pair and the sink are chopped together, and a third
       sits between each PMOS source and its cascode. The model must chop
       only the ``.noise`` contributions of devices inside the choppers and
       add the rest at baseband.
     - ``benches/ota1_noise.sp`` (estimate); ``model/params.py`` sorts the
       ``.noise`` contributions of ``model/ota1_params.sp`` by device, chops
       those of devices with a terminal on ga, gb, fa, fb, da or db, and adds
       the rest at baseband (its test ``test_noise_shares_split_by_nets``).
   * - C2
     - No transistor bench runs with CAL high. An INP switch not gated off by
       CAL would sample about 7.5 mV at +15 mV on the shunt, store a word of
       about 4,096 counts and read every window 7.5 mV low, while every other
       row passes.
     - serious
     - The INP half of the T-switch closes only on P1D and NOT CAL.
     - ``cal_input_short`` (``benches/integrator1_cal.sp``, every corner):
       the drift of x1 per clock in calibration must move by at most 6 µV
       when the shunt goes from 0 to ±30 mV.
   * - R1
     - At ss_cold, inputs at 0 V, x1 drifted 24.3 µV a clock with CAL high
       and 5.5 µV with CAL low, because the INP plate was tied to INN
       through a static 4 µm device and the INN plate sampled through a
       16 µm P1D switch. Calibration would store 18.8 µV of error.
     - blocking
     - The tie is a replica of the INN half, clocked by P1D AND CAL, in
       switchcap1 and in the summer's C_U path.
     - ``cal_error`` on ``benches/integrator1_offset.sp`` at every corner,
       and ``cal_error_mismatch`` in 10 fixed-seed mismatch samples at tt,
       both on the extracted first integrator. The drawn core first missed
       the row, and the track order of its switch channel was changed in
       three recorded attempts (design notes).
   * - R2
     - The drift in calibration followed settling speed with the bit
       alternating in step with the chopper. An error per bit transition E
       gives a second harmonic of about 0.30 E for a −3 dBFS tone.
     - blocking
     - Settling margin (R3). The drift is measured for the patterns 10,
       1101, 1110, their complements and 1100, and fitted for the offset,
       E, the mean bit, the bit-chopper correlation, the integrator leak and
       a slow drift of the bias.
     - ``transition_error`` on ``benches/integrator1_transition.sp`` at
       every corner, E at most 4 µV. The model carries E only in the runs
       of ``make model-sweeps``, because the sign-off model runs leave the
       pattern run out for CPU time (listed in ``signoff/pending``).
   * - R3
     - The settling measurement took its final value 1 ns before P2 falls
       and its initial value inside the P1D transient.
     - serious
     - Both values are read from x1 held 10 ns before P1D falls, in the
       clock of the phase and in the next one, less the chopper's own jump,
       which a 1001 bit pattern separates from settling. The ota1 tail grew
       to 28 units: 80.6 ns at ss_cold on the schematic, 93.8 ns extracted
       (layout 3 of the design notes).
     - Tests of ``measure/settling.py`` (a step short of its held value, a
       kick at P1D and at P2 falling, a chopper jump, a pattern that ties
       the step to the chopper); ``integrator1_settling`` on the extracted
       core.
   * - R4
     - ``bias_startup`` printed a figure only for a ramp whose core
       started, so the other ramp passed the row alone.
     - serious
     - A ramp whose core never starts prints the run length.
     - ``bias_startup``; the planted fault ``startup_disconnected``.
   * - R5
     - The hold-phase loop network was an ideal 1 pF and 200 fF, where the
       next stage sits behind 7 kΩ to 19 kΩ switches.
     - minor
     - The hold-phase networks load the OTAs with the real next stage.
     - ``ota1_loop`` and ``ota2_loop``.
   * - R6
     - No transient ran at ±0.1 V of input common mode, where at ff_hot the
       VSS tie of each bottom plate leaks 258 nA with its plate at −0.1 V.
     - serious
     - The first-integrator benches take the input common mode as the
       parameter ``vcm``.
     - ``make common-mode``: ``integrator1_offset``, ``integrator1_step``
       and ``integrator1_cal`` at −0.1 V and 0.1 V at every corner, results
       in the design notes. At ff_hot and −0.1 V the calibration rows are
       missed, and that case stands in ``signoff/pending``.
   * - R7
     - Smaller slips: the clock generator's phase loads, three ota1 switch
       comments, two bias-current comments, the source chopper swept at one
       finger, and an inverter in switchcap1 that drove nothing.
     - minor
     - Phase loads in ``clockgen_phases`` summed from the netlists, the
       comments mended, the sweep at two fingers, and the inverter now
       drives the calibration tie's gate.
     - ``clockgen_phases``; ``make switch-ron``.
   * - R8
     - With the shunt loaded during calibration both plates sample INN, so
       the offset moves with the common mode of INN.
     - minor
     - ``cal_input_short`` is kept, and the low-side connection (INN on
       ground, INP at 0 and ±30 mV, CAL high) is a row of its own. The bench
       prints the drift's change per mV of INN in calibration
       (``cm_per_mv_cal_uv``).
     - ``cal_input_short`` and ``low_side_shift`` on
       ``benches/integrator1_cal.sp``. The model adds the measured change of
       the calibration drift with INN in ``make model-sweeps`` (the sign-off
       model runs keep INN on ground, where it has no effect), and the
       datasheet states it.
   * - R9
     - The whole-modulator run costs 35 to 40 CPU minutes a corner, and the
       finished design at first-cut bench lengths would need about 400.
     - serious
     - The first-integrator benches start from an operating point and last
       4 µs to 9.5 µs. Every deck prints its analysis time. A 0.5 ns step
       limit with breakpoints after each CLK edge was tried once on the
       whole modulator and flipped 16 of 100 bits at ss_cold, so it was not
       adopted. The drawn cells are simulated from a netlist whose parallel
       fingers are merged (``layout/reduce.py``), which brought the whole
       modulator at tt from 4,653 s to 1,940 s of analysis (run alone).
     - CPU table in the README, from the last clean-clone CI run; the trial
       and the merge in the design notes; tests of ``layout/reduce.py``.
   * - R10
     - A failed model or parameter run inside the whole-modulator bench voids
       its met density and current rows, and a post script can neither carry
       the model nor reach the kit header.
     - serious
     - ``benches/modulator_dc.py`` is a command bench that runs the whole
       modulator, the block runs of ``model/params.py`` (shared with the
       ``model`` bench, which prints the same parameters) and the model. The
       block decks have package decoupling and 1 TΩ node shunts, and were
       run at ff_hot.
     - Failure paths of the command on a short case in
       ``tests/test_model.py`` (ngspice failing, a short and a garbled
       waveform, a failed block run); ``modulator_dc`` at every corner.
   * - R11
     - The settling band was 0.5 % of the step of each case, so in the
       full-scale case (a 60.2 mV step) it was 1 % of the DAC step. Read
       against 0.5 % of the 30.2 mV DAC step, the drawn core settled in
       103.3 ns at ss_cold against the 100 ns row.
     - blocking
     - ``measure/settling.py`` takes the DAC step from the bench's
       zero-input case and judges every case against 0.5 % of it. ota1's
       pair became 768 µm / 0.3 µm and its tail 30 units, the CMFB
       capacitors 75 fF, and switchcap1's bottom-plate straps 0.2 µm wide.
       The 10.6 µA come from ota2, whose current was halved. The attempts
       are in the design notes.
     - ``test_band_is_a_share_of_the_dac_step_not_of_the_case_step`` and the other band
       tests in ``tests/test_measure.py``; ``integrator1_settling`` at every
       corner on the extracted core; ``make crossings`` and
       ``make common-mode``.
   * - R12
     - ota1's output common mode stepped with the chopper in the
       first-integrator transient (about 40 mV to 60 mV below VCMO in one
       state and 30 mV above in the other at tt), while ``ota1_loop``
       judged each static state with an ideal servo. The extracted ota1
       coupled CHB to the CMFB node through 14.0 fF and CH through 0.01 fF.
     - serious
     - The common-mode rows read the transient of ``integrator1_offset`` at
       the hold instants, the worse chopper state against VCMO. The layout
       pairs the VSS and VDD tracks and runs the cascode-gate tracks past
       both clocks alike. The steady error that remained came from CMFB
       refresh gates with a PMOS twice the NMOS, which are now equal.
     - ``ota1_output_common_mode`` at every corner and
       ``ota1_output_common_mode_mismatch`` in 10 samples at tt, on the
       model bench; ``layout/coupling.py`` in ``make layout`` with
       ``tests/test_coupling.py``.
   * - R17
     - ota2's NMOS cascode bias did not follow the corners, so its gain
       halved at ±182 mV of differential output at ff_hot_lowv, where x2
       reaches 332 mV at 0.9 FS DC. No row looked at either OTA's swing.
     - serious
     - ota2's cascode gate comes from a replica on an rppd resistor, as in
       ota1. ``benches/ota_swing.sp`` reads the differential output at
       which each OTA's DC gain falls to half.
     - ``ota1_swing`` (at least 75 mV) and ``ota2_swing`` (at least
       400 mV) at every corner, and ``ota_swing`` in ``make crossings``.
