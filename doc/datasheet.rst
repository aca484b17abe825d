seishuntmod datasheet
=====================

seishuntmod converts the voltage across a low-side battery shunt into a
bitstream. It is a second-order, single-bit, switched-capacitor delta-sigma
modulator with a cascade of integrators and feedforward (CIFF), on IHP SG13G2
sg13_lv devices, with a synthesised block that calibrates its offset. You feed
it the shunt voltage (±30 mV full scale, common mode near ground), a 4 MHz
clock and a 0.3 V reference, and you read one bit a clock, or the calibrated
count of each 2^14-clock window. The signal band is 5 kHz (oversampling ratio
400). The first OTA is chopped at half the clock rate, so its flicker noise
and most of its offset stay out of the band, and the calibration removes the
offset that is left.

Every figure below names the run that made it and says whether it comes from
the real-number model, from the schematic, or from the extracted layout of the
first integrator (ota1 and switchcap1 extracted, every other block
schematic). "Sign-off run" means ``signoff run signoff/seishuntmod.toml`` in
the clean-clone CI run at commit 34e4c67, except the kT/C and ota1
thermal-noise rows, which are from the run at 0f564c4. Noise figures are estimates from
``.noise`` at the corner, because ngspice has no periodic noise analysis.

Block diagram
-------------

::

               VREFP VREFN                             VCMC
                  |   |                                  |
     INP ---+--[switchcap1 + ota1]--x1--[switchcap2 + ota2]--x2
     INN ---|     (integrator 1)    |      (integrator 2)    |
            |                       |                        |
            +------- b0 -----------[summer: u + 2 x1 + x2]--[comparator]--+-- DOUT
                                                                          |
     CLK --[clock generator]-- P1 P2 P1D P2D LATCH CH, DAC gates ---------+
     bias: beta multiplier, IB1, IB2, VCMI, VCMO, VCMC

     DOUT --[offset_cal]-- CAL (back to the modulator), count, valid

The loop realises NTF = (1 − z⁻¹)² with k1 = k2 = 1 and feedforward
b0 : c1 : c2 = 1 : 2 : 1, so the integrators carry only shaped quantisation
noise. The DAC step equals full scale (30 mV).

Pins
----

.. list-table:: Modulator
   :header-rows: 1

   * - Pin
     - Direction
     - Level and use
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
   * - INP, INN
     - input
     - shunt voltage, ±30 mV differential, common mode −0.1 V to 0.1 V; for the
       low-side connection put INN on the shunt's ground end
   * - VREFP, VREFN
     - input
     - 0.3 V and 0 V, low impedance (the testbenches use 20 Ω)
   * - CLK
     - input
     - 4 MHz, 50 % duty; P1 is CLK high
   * - CAL
     - input
     - high while the offset is calibrated; both sides of C_S1 and of the
       summer's input capacitor then sample INN
   * - DOUT
     - output
     - bitstream, 1 when the input is positive; changes after CLK falls, read
       it on the next rising edge

.. list-table:: Calibration logic (``rtl/offset_cal.sv``, clocked on the rising CLK edge)
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - the modulator's CLK
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low; its release passes a two-flop
       synchroniser inside the block, so you can release it at any time
   * - dout
     - input
     - 1
     - the modulator's DOUT
   * - cal
     - output
     - 1
     - drives the modulator's CAL pin
   * - offset_word
     - output
     - 16
     - stored offset, two's complement, counts of FS/2^14
   * - offset_valid
     - output
     - 1
     - high once the offset word is stored
   * - count
     - output
     - 17
     - window count less the offset word, two's complement
   * - valid
     - output
     - 1
     - one-clock strobe with each new count

.. list-table:: Registers of the calibration logic
   :header-rows: 1

   * - Register
     - Width
     - Function
   * - reset_sync
     - 2
     - release synchroniser of rst_n
   * - cal, offset_valid, measuring
     - 1 each
     - sequence state: calibrating, word stored, counting (else discarding)
   * - ticks
     - 14
     - clocks of the discard or of the window
   * - sum
     - 16
     - up/down count of DOUT (+1 for a one, −1 for a zero)
   * - offset_word
     - 16
     - count of the calibration window
   * - count
     - 17
     - last window's count less offset_word

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - −20
     - 27
     - 85
     - °C
   * - Clock frequency
     -
     - 4
     -
     - MHz
   * - Shunt voltage, linear
     - −30
     -
     - 30
     - mV
   * - Input common mode
     - −0.1
     - 0
     - 0.1
     - V
   * - VREFP − VREFN
     -
     - 0.3
     -
     - V

The corners of the specification are tt (1.2 V, 27 °C), ss_cold (1.08 V,
−20 °C, slow resistors, capacitors and bipolars) and ff_hot (1.32 V, 85 °C,
fast passives).

Calibration sequence
--------------------

After you release rst_n, the logic runs the calibration once and then counts
windows without end. Times count rising CLK edges after the release.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 3
     - CAL rises, the modulator samples INN on both plates
   * - 4 to 259
     - 256 clocks discarded while the loop settles
   * - 260 to 16643
     - 2^14 clocks counted up and down
   * - 16643
     - offset_word stored, offset_valid rises, CAL falls
   * - 16644 to 16899
     - 256 clocks discarded
   * - 33283
     - first count with its valid strobe (8.3 ms after release)
   * - every 16384 clocks after
     - next count (4.096 ms)

A count step is FS/2^14 = 1.83 µV of input, and a 2^14-clock count is always
even. The count reads (input − offset) × 2^14 / DAC step, where the DAC step
is 30.14 mV to 30.16 mV over the corners (model parameter from the
``integrator1_offset`` run, extracted). Keep the shunt current at its
calibration value (ideally zero) while CAL is high: the calibration stores the
offset at the common mode of INN, and the offset moves by 0.25 µV, 0.23 µV and
0.36 µV per mV of INN at tt, ss_cold and ff_hot (``cm_per_mv_cal_uv`` of
``integrator1_cal``, extracted, input common mode 0). With the low-side
connection INN stays on ground and this term does not appear.

Electrical characteristics
--------------------------

Min, typ and max are over the three corners; typ is tt. Rows with a limit are
rows of the specification or of this project, checked in every sign-off run.

The figures come from the clean-clone sign-off run at 34e4c67 unless the
source names another run. In that run ngspice stopped with 'timestep too
small' in the whole-modulator run at ff_hot, so its figures are missing and
its rows stand as open items.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 11 10 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - SNDR in 5 kHz, −3 dBFS, offset removed
     - 75.7
     - 75.7
     - 76.7
     - ≥ 74
     - dB
     - model, sign-off run
   * - SNDR with the charge per bit transition and the INN term
     - 75.1
     - 75.4
     - 76.3
     -
     - dB
     - model, ``make model-sweeps`` at 0f564c4
   * - SNDR without chopping
     - 61.2
     - 65.4
     - 66.9
     -
     - dB
     - model, ``make model-sweeps`` at 0f564c4
   * - Offset after calibration, 10 mismatch samples a corner (largest)
     - 
     - 
     - 6.44
     - ≤ 60
     - µV
     - model, sign-off run
   * - Offset before calibration, sigma over the samples
     - 94.5
     - 110.6
     - 137.6
     - 
     - µV
     - model, sign-off run
   * - Calibration error, no mismatch
     - 2.73
     - 2.73
     - 5.06
     - ≤ 6
     - µV
     - extracted, ``integrator1_offset`` in the model bench
   * - Ones density at +15 mV, clocks 64 to 319
     - 0.750
     - 0.750
     - not measured
     - 0.73 to 0.77
     - 
     - extracted, ``modulator_dc`` (ff_hot run stopped)
   * - Model against transistors, same clocks
     - 0.0000
     - 0.0000
     - not measured
     - ≤ 0.01
     - 
     - model and extracted, ``modulator_dc``
   * - Supply current, clock running, reference excluded
     - 158.2
     - 217.0
     - not measured
     - ≤ 220 at tt
     - µA
     - extracted, ``modulator_dc`` (ff_hot run stopped)
   * - First integrator settling to 0.5 % of the DAC step, full-scale case
     - 53.6
     - 66.5
     - 82.7
     - ≤ 100
     - ns
     - extracted, ``integrator1_step``
   * - ota1 DC gain
     - 78.0
     - 80.8
     - 82.4
     - ≥ 60
     - dB
     - extracted, ``ota1_loop``
   * - ota1 phase margin, integrating / hold phase
     - 81.4 / 57.4
     - 82.3 / 59.2
     - 82.6 / 59.5
     - ≥ 60 / ≥ 45
     - °
     - extracted, ``ota1_loop``
   * - ota1 output common mode against VCMO, transient, worse chopper state
     - −1.81
     - −1.81
     - 2.80
     - ±10
     - mV
     - extracted, ``integrator1_offset``
   * - Output swing where the DC gain halves, ota1 / ota2
     - 183 / 627
     - 290 / 655
     - 354 / 656
     - ≥ 75 / ≥ 400
     - mV
     - ``ota_swing``
   * - Charge per bit transition, input-referred
     - 2.77
     - 3.25
     - 3.25
     - ≤ 4
     - µV
     - extracted, ``integrator1_transition``
   * - Shift of the calibration drift, ±30 mV across the shunt
     - 4.42
     - 4.42
     - 5.87
     - ≤ 6
     - µV
     - extracted, ``integrator1_cal``
   * - Same with INN on ground (low-side connection)
     - 0.15
     - 1.06
     - 3.65
     - ≤ 6
     - µV
     - extracted, ``integrator1_cal``
   * - kT/C noise of C_S1 and C_D1, in band
     - 1.63
     - 1.86
     - 2.14
     -
     - µV rms
     - estimate from the drawn capacitors, sign-off run
   * - ota1 thermal noise, in band
     - 1.32
     - 1.65
     - 1.65
     -
     - µV rms
     - estimate from ``.noise``, sign-off run

The min and max columns give the lowest and the highest corner value, so a
column can mix corners. The model's SNDR misses the 80 dB stretch goal, which
needs about three times the capacitance and the OTA current.

Linear range and overload
-------------------------

The DAC step equals full scale, so the modulator is linear while the shunt
voltage plus the uncalibrated offset stays inside the DAC step. In the model
DC sweep (``make model-sweeps``, 2^14-clock windows, parameters from the
extracted first integrator) the reading follows the input to within the
offset from −30 mV to +30 mV at every corner: the reading less the input stays
between 114 µV and 121 µV at tt, 87 µV and 94 µV at ss_cold and 148 µV and
158 µV at ff_hot from −29 mV to +29 mV, which is the uncalibrated offset. At
±31 mV and beyond, the bitstream is all ones or all zeros and the count pins
at ±16384. After 4096 clocks at +35 mV, the model returns to a density
within 0.02 of one half, over 256 clocks, 5 to 13 clocks after the input
steps to zero. The model clips each integrator at the OTA's output swing
(2 × (VDD/2 − 0.32 V) differential), which is an estimate; the recovery was not
run on transistors.

SNDR against input level (``make model-sweeps``, tt) rises by about 10 dB for
every 10 dB of input, from 9 dB at −70 dBFS to 75.4 dB at −3 dBFS and 77.2 dB at −1 dBFS.

Layout
------

The first integrator (ota1 and switchcap1) is drawn in common centroid by
``layout/integrator1.py``: the input pair and the 12 × 12 array of 0.66 pF
MIM units with a full dummy ring. ota1 is 70.4 µm × 204.1 µm and switchcap1 292.4 µm × 325.8 µm. DRC,
LVS and capacitance extraction pass in ``signoff/integrator1.toml``. The
calibration logic goes through the kit's stock OpenROAD flow
(``flow/run.sh``) on a die of 192.5 µm × 192.5 µm with 24.63 ns of setup
slack and 0.098 ns of hold slack at the slow and fast corners with a 5 %
derate, and 0 routing or antenna violations (sign-off run). The setup
slack is that of the 25 ns bound on rst_n; clocked paths have about 247 ns.

Plots
-----

``doc/plots.py`` draws these (``make plots``): the spectrum, the offsets of
the mismatch samples, the settling and the loop gain from the CI run at
0f564c4, and the SNDR against level and the DC sweep from
``make model-sweeps`` at the same commit.

.. image:: spectrum.png
.. image:: sndr_level.png
.. image:: dc_sweep.png
.. image:: offsets.png
.. image:: settling.png
.. image:: loop_gain.png
.. image:: layout_ota1.png
.. image:: layout_switchcap1.png
