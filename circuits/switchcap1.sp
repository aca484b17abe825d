* First integrator switched capacitors
.subckt switchcap1 INP INN VREFP VREFN VCMI CAL XP XN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB DACP DACN VDD VSS

* calibration gates
* gsel closes the INP half on P1D AND NOT CAL, gcal closes the tie on P1D AND CAL.
xicalp calb CAL VDD VDD sg13_lv_pmos w=1u l=0.13u $ CAL is static
xicaln calb CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xgsp1 gs1 P1DB VDD VDD sg13_lv_pmos w=4u l=0.13u $ NOR pull-up, series pair, drives 16 um of gate in 1 ns
xgsp2 gsel CAL gs1 VDD sg13_lv_pmos w=4u l=0.13u
xgsn1 gsel P1DB VSS VSS sg13_lv_nmos w=1u l=0.13u
xgsn2 gsel CAL VSS VSS sg13_lv_nmos w=1u l=0.13u
xgcp1 gc1 P1DB VDD VDD sg13_lv_pmos w=4u l=0.13u $ same NOR as gsel, so both halves switch alike
xgcp2 gcal calb gc1 VDD sg13_lv_pmos w=4u l=0.13u
xgcn1 gcal P1DB VSS VSS sg13_lv_nmos w=1u l=0.13u
xgcn2 gcal calb VSS VSS sg13_lv_nmos w=1u l=0.13u

* input T-switches
* Each half 46 ohm at 0 V at ss_cold, so 2 x 46 ohm plus the top switch keeps the P1 time constant near 5 ns.
xsinp ip gsel INP VSS sg13_lv_nmos w=16u l=0.13u ng=2 $ INP half, off in calibration
xsbp bp P1D ip VSS sg13_lv_nmos w=16u l=0.13u ng=2 $ plate half, sets no sampling instant (top plate opens first)
xscal ip gcal INN VSS sg13_lv_nmos w=16u l=0.13u ng=2 $ replica of the INN half: the INP plate samples INN through the same impedance and injection
xsinn in P1D INN VSS sg13_lv_nmos w=16u l=0.13u ng=2 $ INN half, same size as the INP half for equal injection
xsbn bn P1D in VSS sg13_lv_nmos w=16u l=0.13u ng=2 $ plate half

* bottom plates to VSS in P2
* 24 um gives 30 ohm at 0 V at ss_cold, 0.4 ns with C_S1.
xsgp bp P2D VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4 $ ties the P2 short to VSS, restores the input common mode
xsgn bn P2D VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4 $ same on the INN side

* top plates to VCMI in P1
* 10 um is 250 ohm at 0.3 V at ss_cold, 3.3 ns with C_S1 against 115 ns of P1.
xstp tp P1 VCMI VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ opens first, sets the sampling instant
xstn tn P1 VCMI VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ same on the other side

* top plates to the OTA inputs in P2
* INP side goes to XN, whose C_I1 drives OUTP, so OUTP rises with INP.
* 80 um is 35 ohm at 0.3 V at ss_cold, 0.5 ns with C_S1, inside the settling path.
xsxp tp P2 XN VSS sg13_lv_nmos w=80u l=0.13u ng=10 $ settling path, R_on C_S1 0.5 ns
xsxn tn P2 XP VSS sg13_lv_nmos w=80u l=0.13u ng=10 $ settling path

* DAC plates
* Shorted in P1 to the 0.15 V midpoint, then crossed onto VREFP and VREFN in P2 by the bit.
xsdsh dp P1D dn VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 120 ohm at 0.15 V, 0.16 ns with C_D1
xsdpp dp DACP VREFP VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 230 ohm at 0.3 V at ss_cold, 0.3 ns with C_D1
xsdpn dp DACN VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ VREFN at 0 V, 75 ohm
xsdnp dn DACN VREFP VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ crossed path for YB
xsdnn dn DACP VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ crossed path for YB

* C_S1, INP side: 20 units of 0.66 pF, 13.2 pF, kT/C budget
xcs1p1 tp bp cap_cmim w=20.95u l=20.95u
xcs1p2 tp bp cap_cmim w=20.95u l=20.95u
xcs1p3 tp bp cap_cmim w=20.95u l=20.95u
xcs1p4 tp bp cap_cmim w=20.95u l=20.95u
xcs1p5 tp bp cap_cmim w=20.95u l=20.95u
xcs1p6 tp bp cap_cmim w=20.95u l=20.95u
xcs1p7 tp bp cap_cmim w=20.95u l=20.95u
xcs1p8 tp bp cap_cmim w=20.95u l=20.95u
xcs1p9 tp bp cap_cmim w=20.95u l=20.95u
xcs1p10 tp bp cap_cmim w=20.95u l=20.95u
xcs1p11 tp bp cap_cmim w=20.95u l=20.95u
xcs1p12 tp bp cap_cmim w=20.95u l=20.95u
xcs1p13 tp bp cap_cmim w=20.95u l=20.95u
xcs1p14 tp bp cap_cmim w=20.95u l=20.95u
xcs1p15 tp bp cap_cmim w=20.95u l=20.95u
xcs1p16 tp bp cap_cmim w=20.95u l=20.95u
xcs1p17 tp bp cap_cmim w=20.95u l=20.95u
xcs1p18 tp bp cap_cmim w=20.95u l=20.95u
xcs1p19 tp bp cap_cmim w=20.95u l=20.95u
xcs1p20 tp bp cap_cmim w=20.95u l=20.95u

* C_S1, INN side
xcs1n1 tn bn cap_cmim w=20.95u l=20.95u
xcs1n2 tn bn cap_cmim w=20.95u l=20.95u
xcs1n3 tn bn cap_cmim w=20.95u l=20.95u
xcs1n4 tn bn cap_cmim w=20.95u l=20.95u
xcs1n5 tn bn cap_cmim w=20.95u l=20.95u
xcs1n6 tn bn cap_cmim w=20.95u l=20.95u
xcs1n7 tn bn cap_cmim w=20.95u l=20.95u
xcs1n8 tn bn cap_cmim w=20.95u l=20.95u
xcs1n9 tn bn cap_cmim w=20.95u l=20.95u
xcs1n10 tn bn cap_cmim w=20.95u l=20.95u
xcs1n11 tn bn cap_cmim w=20.95u l=20.95u
xcs1n12 tn bn cap_cmim w=20.95u l=20.95u
xcs1n13 tn bn cap_cmim w=20.95u l=20.95u
xcs1n14 tn bn cap_cmim w=20.95u l=20.95u
xcs1n15 tn bn cap_cmim w=20.95u l=20.95u
xcs1n16 tn bn cap_cmim w=20.95u l=20.95u
xcs1n17 tn bn cap_cmim w=20.95u l=20.95u
xcs1n18 tn bn cap_cmim w=20.95u l=20.95u
xcs1n19 tn bn cap_cmim w=20.95u l=20.95u
xcs1n20 tn bn cap_cmim w=20.95u l=20.95u

* C_D1, OUTP side: 1.32 pF sets the DAC step to 30 mV with 0.15 V a side
xcd1p1 tp dp cap_cmim w=20.95u l=20.95u
xcd1p2 tp dp cap_cmim w=20.95u l=20.95u

* C_D1, OUTN side
xcd1n1 tn dn cap_cmim w=20.95u l=20.95u
xcd1n2 tn dn cap_cmim w=20.95u l=20.95u

* C_I1 from XN to OUTP: 13.2 pF, k1 = 1, bottom plate on the driven output
xci1p1 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p2 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p3 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p4 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p5 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p6 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p7 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p8 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p9 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p10 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p11 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p12 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p13 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p14 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p15 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p16 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p17 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p18 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p19 XN OUTP cap_cmim w=20.95u l=20.95u
xci1p20 XN OUTP cap_cmim w=20.95u l=20.95u

* C_I1 from XP to OUTN
xci1n1 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n2 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n3 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n4 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n5 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n6 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n7 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n8 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n9 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n10 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n11 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n12 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n13 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n14 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n15 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n16 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n17 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n18 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n19 XP OUTN cap_cmim w=20.95u l=20.95u
xci1n20 XP OUTN cap_cmim w=20.95u l=20.95u
.ends switchcap1
