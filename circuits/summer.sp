* Feedforward summer
.subckt summer INP INN X1P X1N X2P X2N VCMC CAL SUMP SUMN P1 P1B P2 P2B VDD VSS

* calibration gate
xicalp calb CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum inverter, CAL is static
xicaln calb CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum inverter
* select = P1 AND CALB, as a NAND and an inverter
xgap1 gsb P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ NAND pull-up, drives one inverter
xgap2 gsb calb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ NAND pull-up
xgan1 gsb P1 gsm VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ NAND pull-down, series pair
xgan2 gsm calb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ NAND pull-down, series pair
xgip gsel gsb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives 1 um of switch gate in well under 1 ns
xgin gsel gsb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ inverter pull-down
xcwgsel gsel VSS cparasitic c=3f $ wire estimate
* tie select = P1 AND CAL, as a NOR of P1B and calb
xgcp1 gc1 P1B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ NOR pull-up, series pair
xgcp2 gcal calb gc1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xgcn1 gcal P1B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xgcn2 gcal calb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xcwgcal gcal VSS cparasitic c=3f $ wire estimate

* input T-switches
* The INP half closes only on P1 AND NOT CAL, and the middle node is tied to INN in calibration,
* so the positive C_U samples INN then and leakage of the open INP half goes to INN.
xsinp ip gsel INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ 1.2 kohm at 0.1 V at ss_cold, 0.3 ns with C_U
xsbp bup P1 ip VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ plate half
xscal ip gcal INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ replica of the INN half, clocked by P1 in calibration
xsinn in P1 INN VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ same as the INP half, equal injection
xsbn bun P1 in VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ plate half
xcwip ip VSS cparasitic c=3f $ wire estimate
xcwin in VSS cparasitic c=3f $ wire estimate

* x1 and x2 plates follow their integrators in P1
* 2u/1u pair: about 8 kohm at 0.54 V at ss_cold, 4 ns with C_X1.
xsx1pn bx1p P1 X1P VSS sg13_lv_nmos w=2u l=1u ng=1 $ mid-rail gate, L 1 um
xsx1pp bx1p P1B X1P VDD sg13_lv_pmos w=2u l=1u ng=1 $ mid-rail gate, L 1 um
xsx1nn bx1n P1 X1N VSS sg13_lv_nmos w=2u l=1u ng=1 $ same as the X1P side
xsx1np bx1n P1B X1N VDD sg13_lv_pmos w=2u l=1u ng=1 $ same as the X1P side
xsx2pn bx2p P1 X2P VSS sg13_lv_nmos w=1u l=1u ng=1 $ mid-rail gate, L 1 um, 17 kohm at ss_cold, 4.4 ns with C_X2
xsx2pp bx2p P1B X2P VDD sg13_lv_pmos w=1u l=1u ng=1 $ mid-rail gate, L 1 um
xsx2nn bx2n P1 X2N VSS sg13_lv_nmos w=1u l=1u ng=1 $ same as the X2P side
xsx2np bx2n P1B X2N VDD sg13_lv_pmos w=1u l=1u ng=1 $ same as the X2P side
xcwbx1p bx1p VSS cparasitic c=5f $ wire estimate
xcwbx1n bx1n VSS cparasitic c=5f $ wire estimate
xcwbx2p bx2p VSS cparasitic c=5f $ wire estimate
xcwbx2n bx2n VSS cparasitic c=5f $ wire estimate
xcwbup bup VSS cparasitic c=3f $ wire estimate
xcwbun bun VSS cparasitic c=3f $ wire estimate

* bottom plates shorted in pairs in P2
xsu2 bup P2 bun VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ near 0 V, NMOS alone
xsx12n bx1p P2 bx1n VSS sg13_lv_nmos w=1u l=1u ng=1 $ mid-rail gate, L 1 um
xsx12p bx1p P2B bx1n VDD sg13_lv_pmos w=1u l=1u ng=1 $ mid-rail gate, L 1 um
xsx22n bx2p P2 bx2n VSS sg13_lv_nmos w=1u l=1u ng=1 $ mid-rail gate, L 1 um
xsx22p bx2p P2B bx2n VDD sg13_lv_pmos w=1u l=1u ng=1 $ mid-rail gate, L 1 um

* top nodes reset to VCMC in P2
* PMOS alone: VCMC at 0.7 VDD leaves it 0.76 V of drive at ss_cold, where an NMOS would have 0.32 V.
xsrp SUMP P2B VCMC VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 8 kohm at ss_cold, 8 ns with 1 pF against 115 ns of P2, small injection
xsrn SUMN P2B VCMC VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ same on the other side
xcwsp SUMP VSS cparasitic c=20f $ wire estimate
xcwsn SUMN VSS cparasitic c=20f $ wire estimate

* C_U, 250 fF a side
xcup SUMP bup cap_cmim w=12.86u l=12.86u $ 250 fF, b0, a quarter of the sum
xcbpcup bup VSS cparasitic c=1.3f $ bottom plate to substrate, 7.1 aF/um2 plus 10%
xcun SUMN bun cap_cmim w=12.86u l=12.86u $ 250 fF, b0, a quarter of the sum
xcbpcun bun VSS cparasitic c=1.3f $ bottom plate to substrate, 7.1 aF/um2 plus 10%

* C_X1, 500 fF a side
xcx1p SUMP bx1p cap_cmim w=18.2u l=18.2u $ 500 fF, c1 = 2 b0
xcbpcx1p bx1p VSS cparasitic c=2.6f $ bottom plate to substrate, 7.1 aF/um2 plus 10%
xcx1n SUMN bx1n cap_cmim w=18.2u l=18.2u $ 500 fF, c1 = 2 b0
xcbpcx1n bx1n VSS cparasitic c=2.6f $ bottom plate to substrate, 7.1 aF/um2 plus 10%

* C_X2, 250 fF a side
xcx2p SUMP bx2p cap_cmim w=12.86u l=12.86u $ 250 fF, c2 = b0
xcbpcx2p bx2p VSS cparasitic c=1.3f $ bottom plate to substrate, 7.1 aF/um2 plus 10%
xcx2n SUMN bx2n cap_cmim w=12.86u l=12.86u $ 250 fF, c2 = b0
xcbpcx2n bx2n VSS cparasitic c=1.3f $ bottom plate to substrate, 7.1 aF/um2 plus 10%
.ends summer
