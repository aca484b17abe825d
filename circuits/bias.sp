* Bias references
.subckt bias VDD VSS IB1 IB2 VCMI VCMO VCMC

* Beta multiplier core
* 10u/2u at 1 uA: gm/ID 21 to 32 over corners, so gm stays within 10% while the current follows UT/R
xmn1 ngate ngate VSS VSS sg13_lv_nmos w=10u l=2u ng=2
* K = 8 copies of xmn1: 54 mV to 81 mV across the resistor
xmn2 n2drain ngate src VSS sg13_lv_nmos w=80u l=2u ng=16
* 10u/1u cascode in weak inversion: holds xmn2 drain near 0.3 V, removes its DIBL supply pull
xmnc2 pgate ncas n2drain VSS sg13_lv_nmos w=10u l=1u ng=1
* 8u/4u: VSG 0.5 V to 0.65 V at 1 uA, L 4 um for output resistance
xmp1 ngate pgate VDD VDD sg13_lv_pmos w=8u l=4u ng=2
* same as xmp1, diode side of the mirror
xmp2 pgate pgate VDD VDD sg13_lv_pmos w=8u l=4u ng=2
* 66 kohm: 1 uA at tt from 65 mV across it
xrcore src VSS VSS rppd w=1u l=50.5u b=4

* Start-up
* 0.3u/50u pull-up with its gate on ncas: on while the core is off, 0.1 uA or less once it runs
xmsu sense ncas VDD VDD sg13_lv_pmos w=0.3u l=50u ng=1
* copy of xmn1: sinks 1 uA when the core runs, so it pulls the sense node down past the pull-up
xmss sense ngate VSS VSS sg13_lv_nmos w=10u l=2u ng=2
* 1u/4u kick: pulls pgate low while the core is off, L 4 um to keep its leakage at pA level
xmsk pgate sense VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* Reference leg
* copy of xmp2 feeding the cascoded mirror diodes
xmp3 ncas pgate VDD VDD sg13_lv_pmos w=8u l=4u ng=2
* 4u/4u cascode diode: puts ncas one VGS above mref, so the output devices sit at VDS = mref
xmnd ncas ncas mref VSS sg13_lv_nmos w=4u l=4u ng=1
* 4u/4u mirror diode at 1 uA: VGS 0.2 V to 0.3 V, low enough for the cascode below 0.5 V pins
xmn3 mref mref VSS VSS sg13_lv_nmos w=4u l=4u ng=1

* Output sinks
* 5 units of xmn3: IB1 = 5 uA
xmib1 ib1mid mref VSS VSS sg13_lv_nmos w=20u l=4u ng=5
* 5 units of xmnd, cascode: output stays in saturation down to mref + 0.15 V
xmib1c IB1 ncas ib1mid VSS sg13_lv_nmos w=20u l=4u ng=5
* 1 unit of xmn3: IB2 = 1 uA
xmib2 ib2mid mref VSS VSS sg13_lv_nmos w=4u l=4u ng=1
* 1 unit of xmnd, cascode
xmib2c IB2 ncas ib2mid VSS sg13_lv_nmos w=4u l=4u ng=1

* Common-mode divider
* 40 units of about 15 kohm, 0.6 Mohm in all: 2 uA at 1.2 V, taps at 9, 20 and 28 units
xrdiv1 VCMI VSS VSS rppd w=0.5u l=28.1u b=8
xrdiv2 VCMO VCMI VSS rppd w=0.5u l=28.1u b=10 $ 11 units
xrdiv3 VCMC VCMO VSS rppd w=0.5u l=28.1u b=7 $ 8 units
xrdiv4 VDD VCMC VSS rppd w=0.5u l=28.1u b=11 $ 12 units

* Tap decoupling
* 3 pF on VCMI, which carries the C_S1 top plates
xccmi VCMI VSS cap_cmim w=44.7u l=44.7u
* bottom plate on VSS, so its parasitic is shorted
xcbpcmi VSS VSS cparasitic c=15.6f
* 2 pF on VCMO
xccmo VCMO VSS cap_cmim w=36.5u l=36.5u
* bottom plate on VSS
xcbpcmo VSS VSS cparasitic c=10.4f
* 2 pF on VCMC
xccmc VCMC VSS cap_cmim w=36.5u l=36.5u
* bottom plate on VSS
xcbpcmc VSS VSS cparasitic c=10.4f

* Wire estimates
xcwib1 IB1 VSS cparasitic c=20f
xcwib2 IB2 VSS cparasitic c=20f
xcwcmi VCMI VSS cparasitic c=30f
xcwcmo VCMO VSS cparasitic c=30f
xcwcmc VCMC VSS cparasitic c=30f
xcwpg pgate VSS cparasitic c=5f
xcwng ngate VSS cparasitic c=5f
.ends bias
