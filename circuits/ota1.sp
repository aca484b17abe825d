* First OTA, chopped folded cascode
.subckt ota1 INP INN OUTP OUTN IB1 VCMO CH CHB P1 P1B P2 P2B VDD VSS

* Local bias from IB1
* 7u/1u diode at 5 uA: the unit of every PMOS mirror below
xmb0 IB1 IB1 VDD VDD sg13_lv_pmos w=7u l=1u ng=1
* 2.81 uA, one sink finger's share of 90 uA; 0.93 of the unit ratio because its VSD is 0.4 V above the diode's
xmp1 vbn IB1 VDD VDD sg13_lv_pmos w=3.66u l=1u ng=1
* one 2.5 um finger of the 32-finger sink: CMFB reference at the sink's current density
xmnr xr vbn VSS VSS sg13_lv_nmos w=2.5u l=2u ng=1
* 6u/0.5u: first cascode at the same density, so xr sits at the folding-node voltage
xmnrc vbn vcn1 xr VSS sg13_lv_nmos w=6u l=0.5u ng=1
* 1.25 uA for the first NMOS cascode gate
xmp2 vcn1 IB1 VDD VDD sg13_lv_pmos w=1.75u l=1u ng=1
* first cascode at the same density as xmc1a
xmnc1d vcn1 vcn1 yc1 VSS sg13_lv_nmos w=3.33u l=0.5u ng=1
* 144 kohm rppd: IB1 times R tracks UT ln K of the bias core, so the folding nodes sit near 0.2 V (0.15 V at ss_cold, 0.26 V at ff_hot)
xrc1 yc1 VSS VSS rppd w=0.5u l=24.5u b=10
* 1.25 uA for the second NMOS cascode gate
xmp3 vcn2 IB1 VDD VDD sg13_lv_pmos w=1.75u l=1u ng=1
* second cascode at the same density as xmc2a
xmnc2d vcn2 vcn2 yc2 VSS sg13_lv_nmos w=1.67u l=1u ng=1
* 259 kohm rppd: puts the node between the NMOS cascodes near 0.35 V
xrc2 yc2 VSS VSS rppd w=0.5u l=25.5u b=18
* half a sink-replica finger: 1.33 uA for the PMOS cascode gate
xmn4 vcp vbn VSS VSS sg13_lv_nmos w=1.25u l=2u ng=1
* PMOS cascode at the same density as xmcpa
xmpcd vcp vcp ycp VDD sg13_lv_pmos w=1.6u l=1u ng=1
* long triode device: gives the PMOS sources 0.2 V to 0.36 V of VSD
xmpcb ycp vcp VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1

* Bias decoupling
* 0.5 pF on each cascode gate against chopper and CMFB kicks
xcdn1 vcn1 VSS cap_cmim w=18.2u l=18.2u
xcdn2 vcn2 VSS cap_cmim w=18.2u l=18.2u
xcdp vcp VDD cap_cmim w=18.2u l=18.2u
* 1 pF on the tail and source gate line
xcdb IB1 VDD cap_cmim w=25.8u l=25.8u

* Input chopper
* 10u/0.13u: 280 ohm at ss_cold over 0.14 V to 0.34 V (make switch-ron), small against the pair's 650 ohm 1/gm
xmi1 INP CH ga VSS sg13_lv_nmos w=10u l=0.13u ng=2
xmi2 INN CH gb VSS sg13_lv_nmos w=10u l=0.13u ng=2
xmi3 INP CHB gb VSS sg13_lv_nmos w=10u l=0.13u ng=2
xmi4 INN CHB ga VSS sg13_lv_nmos w=10u l=0.13u ng=2

* Input pair and tail
* 30 units, 150 uA: settles the drawn first integrator to the absolute band by 92 ns at ss_cold
xmt ps IB1 VDD VDD sg13_lv_pmos w=210u l=1u ng=30
* 768u/0.3u at 75 uA: deep weak inversion, where gm/ID still pays for the gate and drain load at ss_cold
* (with 28 tail units 384u/0.25u settled 4.7 ns later and 960u/0.25u 0.7 ns later); bulk on source for headroom
xma fa ga ps ps sg13_lv_pmos w=768u l=0.3u ng=48
xmb fb gb ps ps sg13_lv_pmos w=768u l=0.3u ng=48

* NMOS sinks, gates on the CMFB node
* 80u/2u at 90 uA: VDSAT near 0.15 V against 0.2 V at the folding node; L 2 um keeps gds low,
* so 88% of the pair's signal current reaches the cascode
xmna fa cmfb VSS VSS sg13_lv_nmos w=80u l=2u ng=32
xmnb fb cmfb VSS VSS sg13_lv_nmos w=80u l=2u ng=32

* Folding-node chopper
* 5u/0.13u: 429 ohm at ss_cold over 0.1 V to 0.3 V (make switch-ron), a sixth of the first cascode's 1/gm
xmk1 fa CH sa VSS sg13_lv_nmos w=5u l=0.13u ng=1
xmk2 fb CH sb VSS sg13_lv_nmos w=5u l=0.13u ng=1
xmk3 fa CHB sb VSS sg13_lv_nmos w=5u l=0.13u ng=1
xmk4 fb CHB sa VSS sg13_lv_nmos w=5u l=0.13u ng=1

* NMOS cascodes, two deep because one sg13_lv_nmos gives only gm ro of 20 to 25
* 40u/0.5u at 15 uA: gm 0.38 mS in weak inversion, for a low impedance at the folding node
xmc1a ma vcn1 sa VSS sg13_lv_nmos w=40u l=0.5u ng=8
xmc1b mb vcn1 sb VSS sg13_lv_nmos w=40u l=0.5u ng=8
* 20u/1u at 15 uA: gm ro 20
xmc2a OUTN vcn2 ma VSS sg13_lv_nmos w=20u l=1u ng=4
xmc2b OUTP vcn2 mb VSS sg13_lv_nmos w=20u l=1u ng=4

* PMOS sources
* 3 units, 15 uA each
xmsa da IB1 VDD VDD sg13_lv_pmos w=21u l=1u ng=3
xmsb db IB1 VDD VDD sg13_lv_pmos w=21u l=1u ng=3

* Source chopper
* 10u/0.13u PMOS: 709 ohm at ss_cold (make switch-ron), about a seventh of the PMOS cascode's 1/gm
xmq1 da CHB qa VDD sg13_lv_pmos w=10u l=0.13u ng=2
xmq2 db CHB qb VDD sg13_lv_pmos w=10u l=0.13u ng=2
xmq3 da CH qb VDD sg13_lv_pmos w=10u l=0.13u ng=2
xmq4 db CH qa VDD sg13_lv_pmos w=10u l=0.13u ng=2

* PMOS cascodes
* 20u/1u at 15 uA: gm ro 75
xmcpa OUTN vcp qa VDD sg13_lv_pmos w=20u l=1u ng=4
xmcpb OUTP vcp qb VDD sg13_lv_pmos w=20u l=1u ng=4

* Switched-capacitor CMFB
* 75 fF sense capacitors, top plates on the CMFB node; each output carries them twice in P2,
* at 2.1 times their value in the settling time constant
xcsp cmfb OUTP cap_cmim w=7.07u l=7.07u
xcsn cmfb OUTN cap_cmim w=7.07u l=7.07u
* 75 fF refresh capacitors: VCMO to vbn in P1, across the sense capacitors in P2
xcrp rtp rbp cap_cmim w=7.07u l=7.07u
xcrn rtn rbn cap_cmim w=7.07u l=7.07u
* 1u/1u transmission gates, both halves alike: pass the outputs and VCMO, 0.48 V to 0.72 V.
* A PMOS twice the NMOS left their charge unbalanced on the refresh capacitors, 10 mV of output
* common mode at ff_hot.
xmr1n rbp P2 OUTP VSS sg13_lv_nmos w=1u l=1u ng=1
xmr1p rbp P2B OUTP VDD sg13_lv_pmos w=1u l=1u ng=1
xmr2n rbn P2 OUTN VSS sg13_lv_nmos w=1u l=1u ng=1
xmr2p rbn P2B OUTN VDD sg13_lv_pmos w=1u l=1u ng=1
xmr3n rbp P1 VCMO VSS sg13_lv_nmos w=1u l=1u ng=1
xmr3p rbp P1B VCMO VDD sg13_lv_pmos w=1u l=1u ng=1
xmr4n rbn P1 VCMO VSS sg13_lv_nmos w=1u l=1u ng=1
xmr4p rbn P1B VCMO VDD sg13_lv_pmos w=1u l=1u ng=1
* 0.5u/0.13u NMOS: the top plates sit at 0.28 V to 0.37 V, 0.7 V of drive or more
xmr5 rtp P2 cmfb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr6 rtn P2 cmfb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr7 rtp P1 vbn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr8 rtn P1 vbn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ota1
