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
   The clock generator draws 16.9 µA at tt against 12 µA planned
   (``clockgen_phases``, schematic). Charging the estimated switch-gate loads
   alone (about 2.8 pF a clock) takes 13.3 µA at 1.2 V and 4 MHz, so the plan
   underestimated the loads. The whole modulator still fits the 220 µA row.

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

First integrator measurement
----------------------------

Step counted from the DAC edge
   The first settling measurement took the step from the value at P2D
   rising, where the DAC edge also kicks the output through C_I1 by about
   26 mV. It reported steps of 71 mV for a 30 mV integration. The step is now
   counted from the value held before P2 rises, and the settling time is
   still counted from P2D rising.
