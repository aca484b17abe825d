* Second OTA
.subckt ota2 INP INN OUTP OUTN IB2 VCMO P1 P1B P2 P2B VDD VSS

* reference diode on IB2
* Cascode the diode with vcp so that its VSD matches the loads and the loads copy it closely.
xmpd prd IB2 VDD VDD sg13_lv_pmos w=2u l=2u ng=2 $ two PMOS units of 1u/2u at 0.5 uA, VSD 0.2 V like the loads
xmpdc IB2 vcp prd VDD sg13_lv_pmos w=2u l=0.5u ng=1 $ cascode at 1 uA, holds xmpd at the VSD of the loads

* tail
xmtail tail IB2 VDD VDD sg13_lv_pmos w=12u l=2u ng=12 $ 12 PMOS units, 6 uA, integrator2 settles in 74 ns of its 113 ns phase at ss_cold, VSD 0.36 V against 0.14 V sat
xcwtail tail VSS cparasitic c=5f $ wire estimate

* input pair
xminp foldn INP tail VDD sg13_lv_pmos w=20u l=0.5u ng=4 $ 3 uA, gm/ID 25, gm 77 uS at tt, 20 um for the gm per uA
xminn foldp INN tail VDD sg13_lv_pmos w=20u l=0.5u ng=4 $ matched to xminp
xcwfp foldp VSS cparasitic c=5f $ wire estimate
xcwfn foldn VSS cparasitic c=5f $ wire estimate

* folding sinks
* The CMFB drives the sinks rather than the loads: their 82 uS make the output common-mode
* error from mirror mismatch five times smaller.
xmbp foldp cmfb VSS VSS sg13_lv_nmos w=9u l=2u ng=9 $ 9 NMOS units, 4.5 uA, VDS sat 0.13 V, gm 82 uS at tt
xmbn foldn cmfb VSS VSS sg13_lv_nmos w=9u l=2u ng=9 $ matched to xmbp

* NMOS cascodes
xmcnp OUTP vcn foldp VSS sg13_lv_nmos w=4u l=1u ng=1 $ 1.5 uA, width for the replica's 0.375 uA/um, gm 35 uS at tt, L 1 um for gm ro
xmcnn OUTN vcn foldn VSS sg13_lv_nmos w=4u l=1u ng=1 $ matched to xmcnp

* PMOS cascodes
xmcpp OUTP vcp pcp VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ 1.5 uA at 0.375 uA/um, VSD sat 0.12 V
xmcpn OUTN vcp pcn VDD sg13_lv_pmos w=4u l=0.5u ng=1 $ matched to xmcpp
xcwpcp pcp VSS cparasitic c=3f $ wire estimate
xcwpcn pcn VSS cparasitic c=3f $ wire estimate

* PMOS loads
xmlp pcp IB2 VDD VDD sg13_lv_pmos w=3u l=2u ng=3 $ 3 PMOS units, 1.5 uA, VSD 0.16 V to 0.29 V
xmln pcn IB2 VDD VDD sg13_lv_pmos w=3u l=2u ng=3 $ matched to xmlp

* sink reference, also the CMFB reference
xmpbn pbn IB2 VDD VDD sg13_lv_pmos w=1u l=2u ng=1 $ one PMOS unit, 0.5 uA
xmpbnc vbn vcp pbn VDD sg13_lv_pmos w=1u l=0.5u ng=1 $ cascode, keeps xmpbn at the VSD of the reference diode
xmbd vbn vbn VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ NMOS unit 1u/2u at 0.5 uA, 1/9 of a sink
xcwvbn vbn VSS cparasitic c=5f $ wire estimate

* NMOS cascode bias
* Set the folding nodes by the drop across xrcn, one cascode VGS below vcn, because IB2 times an
* rppd follows UT of the bias core and so the sinks' saturation voltage over the corners.
xmpcn vcn IB2 VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1 $ half-width PMOS unit, 0.28 uA at tt
xmcnd vcn vcn ycn VSS sg13_lv_nmos w=0.75u l=1u ng=1 $ replica of xmcnp at its 0.375 uA/um, source on xrcn like the cascode's on the folding node
xrcn ycn VSS VSS rppd w=0.5u l=24.5u b=22 $ 295 kohm, 0.59 uA of xmcnd and xmncp: folding nodes at 0.15 V (ss_cold), 0.19 V (tt), 0.25 V (ff_hot), 40 to 85 mV above the sinks' VDS sat
xcwycn ycn VSS cparasitic c=5f $ wire estimate
xcwvcn vcn VSS cparasitic c=5f $ wire estimate

* PMOS cascode bias
* The sink copies the replica rather than vbn, because vbn needs vcp and the pair could rest at zero current.
xmncp vcp vcn ycn VSS sg13_lv_nmos w=0.75u l=1u ng=1 $ copy of xmcnd on the same resistor, 0.30 uA at tt
xmcpd vcp vcp VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1 $ strong inversion at 0.30 uA, loads at VSD 0.16 V to 0.29 V
xcwvcp vcp VSS cparasitic c=5f $ wire estimate

* common-mode sense capacitors
xccp cmfb OUTP cap_cmim w=6.27u l=6.27u $ 60 fF, a fifth of the output common mode reaches the sink gates
xcbpccp OUTP VSS cparasitic c=0.31f $ bottom plate to substrate
xccn cmfb OUTN cap_cmim w=6.27u l=6.27u $ 60 fF, matched to xccp
xcbpccn OUTN VSS cparasitic c=0.31f $ bottom plate to substrate
xcwcmfb cmfb VSS cparasitic c=5f $ wire estimate

* refresh capacitors
xcsp sp sbp cap_cmim w=4.42u l=4.42u $ 30 fF, corrects a third of the error each clock
xcbpcsp sbp VSS cparasitic c=0.15f $ bottom plate to substrate
xcsn sn sbn cap_cmim w=4.42u l=4.42u $ 30 fF, matched to xcsp
xcbpcsn sbn VSS cparasitic c=0.15f $ bottom plate to substrate

* refresh in P2: bottom plates to VCMO, top plates to vbn
* Charge injected on the top plates moves the output common mode by q/C, so those switches are
* minimum NMOS (vbn and cmfb sit near 0.3 V) and the mid-rail gates are minimum width.
xsr1n sbp P2 VCMO VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ mid-rail gate, L 1 um, minimum width, 77 kohm at ss_cold, 2.3 ns
xsr1p sbp P2B VCMO VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ mid-rail gate, L 1 um, minimum width, 77 kohm at ss_cold, 2.3 ns
xsr2n sbn P2 VCMO VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ mid-rail gate, L 1 um, minimum width, 77 kohm at ss_cold, 2.3 ns
xsr2p sbn P2B VCMO VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ mid-rail gate, L 1 um, minimum width, 77 kohm at ss_cold, 2.3 ns
xsr3 sp P2 vbn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum NMOS, 25 kohm at ss_cold, 0.8 ns
xsr4 sn P2 vbn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum NMOS, 25 kohm at ss_cold, 0.8 ns

* share in P1: bottom plates to the outputs, top plates to cmfb
xss1n sbp P1 OUTP VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ mid-rail gate, L 1 um, minimum width, 77 kohm at ss_cold, 2.3 ns
xss1p sbp P1B OUTP VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ mid-rail gate, L 1 um, minimum width, 77 kohm at ss_cold, 2.3 ns
xss2n sbn P1 OUTN VSS sg13_lv_nmos w=0.3u l=1u ng=1 $ mid-rail gate, L 1 um, minimum width, 77 kohm at ss_cold, 2.3 ns
xss2p sbn P1B OUTN VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ mid-rail gate, L 1 um, minimum width, 77 kohm at ss_cold, 2.3 ns
xss3 sp P1 cmfb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum NMOS, 25 kohm at ss_cold, 0.8 ns
xss4 sn P1 cmfb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum NMOS, 25 kohm at ss_cold, 0.8 ns

* output wires
xcwop OUTP VSS cparasitic c=10f $ wire estimate
xcwon OUTN VSS cparasitic c=10f $ wire estimate
.ends ota2
