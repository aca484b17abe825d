* Second integrator switched capacitors
.subckt switchcap2 X1P X1N VCMI VCMO XP XN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS

* bottom plates sample x1 in P1D
* 5u/1u pair: 2.7 kohm at 0.54 V at ss_cold, 1.3 ns with C_S2 against 115 ns of P1.
xssp1n bp P1D X1P VSS sg13_lv_nmos w=5u l=1u ng=1 $ mid-rail gate, L 1 um
xssp1p bp P1DB X1P VDD sg13_lv_pmos w=5u l=1u ng=1 $ mid-rail gate, L 1 um
xssn1n bn P1D X1N VSS sg13_lv_nmos w=5u l=1u ng=1 $ same as the X1P side
xssn1p bn P1DB X1N VDD sg13_lv_pmos w=5u l=1u ng=1 $ same as the X1P side
xcwbp bp VSS cparasitic c=10f $ wire estimate
xcwbn bn VSS cparasitic c=10f $ wire estimate

* top plates to VCMI in P1
xstp1 tp P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ 2.4 kohm at 0.26 V at ss_cold, 1.2 ns, opens first
xstn1 tn P1 VCMI VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same on the other side
xcwtp tp VSS cparasitic c=5f $ wire estimate
xcwtn tn VSS cparasitic c=5f $ wire estimate

* bottom plates shorted and tied to VCMO in P2D
* 10u/1u short: 1.3 kohm at ss_cold, so each plate sees about 0.7 kohm in the settling path.
xsshn bp P2D bn VSS sg13_lv_nmos w=10u l=1u ng=2 $ differential charge path, L 1 um
xsshp bp P2DB bn VDD sg13_lv_pmos w=10u l=1u ng=2 $ differential charge path, L 1 um
xsmp2n bp P2D VCMO VSS sg13_lv_nmos w=2u l=1u ng=1 $ restores the common mode, L 1 um, carries no differential charge
xsmp2p bp P2DB VCMO VDD sg13_lv_pmos w=2u l=1u ng=1 $ restores the common mode, L 1 um, carries no differential charge
xsmn2n bn P2D VCMO VSS sg13_lv_nmos w=2u l=1u ng=1 $ restores the common mode, L 1 um, carries no differential charge
xsmn2p bn P2DB VCMO VDD sg13_lv_pmos w=2u l=1u ng=1 $ restores the common mode, L 1 um, carries no differential charge

* top plates to the OTA inputs in P2
* The X1P plate goes to XN because the C_I2 on XN drives OUTP. When the bottom plate falls from X1P
* to VCMO in P2, the top plate pulls charge C_S2 x1p out of XN, and the OTA returns it through C_I2
* by raising OUTP, so OUTP - OUTN steps up by (X1P - X1N) C_S2/C_I2.
xstp2 tp P2 XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 1.1 kohm at ss_cold, 0.5 ns with C_S2, in the settling path
xstn2 tn P2 XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ same on the other side
xcwxp XP VSS cparasitic c=15f $ wire estimate
xcwxn XN VSS cparasitic c=15f $ wire estimate

* C_S2, 4 units of 125 fF a side, k2 = 1
xcs2p1 tp bp cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcs2p2 tp bp cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcs2p3 tp bp cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcs2p4 tp bp cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcbpcs2p bp VSS cparasitic c=2.6f $ bottom plate to substrate, 7.1 aF/um2 plus 10%
xcs2n1 tn bn cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcs2n2 tn bn cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcs2n3 tn bn cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcs2n4 tn bn cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcbpcs2n bn VSS cparasitic c=2.6f $ bottom plate to substrate, 7.1 aF/um2 plus 10%

* C_I2, 4 units of 125 fF a side, bottom plates on the outputs
xci2p1 XP OUTN cap_cmim w=9.08u l=9.08u $ 125 fF unit
xci2p2 XP OUTN cap_cmim w=9.08u l=9.08u $ 125 fF unit
xci2p3 XP OUTN cap_cmim w=9.08u l=9.08u $ 125 fF unit
xci2p4 XP OUTN cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcbpci2p OUTN VSS cparasitic c=2.6f $ bottom plate to substrate, 7.1 aF/um2 plus 10%
xci2n1 XN OUTP cap_cmim w=9.08u l=9.08u $ 125 fF unit
xci2n2 XN OUTP cap_cmim w=9.08u l=9.08u $ 125 fF unit
xci2n3 XN OUTP cap_cmim w=9.08u l=9.08u $ 125 fF unit
xci2n4 XN OUTP cap_cmim w=9.08u l=9.08u $ 125 fF unit
xcbpci2n OUTP VSS cparasitic c=2.6f $ bottom plate to substrate, 7.1 aF/um2 plus 10%
.ends switchcap2
