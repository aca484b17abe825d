* Non-overlapping clock generator
.subckt clockgen CLK Y YB P1 P1B P1D P1DB P2 P2B P2D P2DB LATCH DACP DACN CH CHB VDD VSS

* Input buffer
* 0.5u/1u: about 3 fF on CLK
xmi1n clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi1p clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x N for equal edges
* 0.5u/1u: drives the two NOR gates and the LATCH gate
xmi2n clki clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p clki clkb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x N for equal edges

* Phase 1 enable: CLK high and P2D low
* 0.4u NMOS, 0.8u series PMOS: only drives the delay resistor
xmo1a a1 clkb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
xmo1b a1 P2D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as xmo1a
xmo1c o1 clkb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, 2x N
xmo1d a1 P2D o1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, 2x N

* Phase 2 enable: CLK low and P1D low
* same as the phase 1 gate
xmo2a a2 clki VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
xmo2b a2 P1D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as xmo2a
xmo2c o2 clki VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, 2x N
xmo2d a2 P1D o2 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, 2x N

* Non-overlap delay, phase 1
* 75 kohm and 60 fF: 3 ns to the inverter threshold, RC tracks better than gate delay over corners
xrn1 a1 r1 VSS rppd w=0.5u l=36u b=3
xcn1 r1 VSS cap_cmim w=6.3u l=6.3u $ 60 fF
* bottom plate on VSS
xcbpn1 VSS VSS cparasitic c=0.3f
* 0.4u/0.8u, L 0.2 um on the slow-ramp inverter to limit its crowbar current
xmn1n b1 r1 VSS VSS sg13_lv_nmos w=0.4u l=0.2u ng=1
xmn1p b1 r1 VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 $ 2x N
* 1u/2u: drives the P1B driver, the P1 predriver, the flip-flop clock and the delay resistor
xmc1n c1 b1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmc1p c1 b1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 2x N
* 0.8u/1.6u predriver, fanout 6
xme1n e1 c1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xme1p e1 c1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 2x N

* P1 and P1B drivers
* 2u/4u: 0.3 pF with edges under 1 ns at ss_cold, the predriver edge included
xmp1n P1 e1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp1p P1 e1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 2x N for equal edges
* 1.4u/2.8u: 0.2 pF
xmp1bn P1B c1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
xmp1bp P1B c1 VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=1 $ 2x N

* Bottom-plate delay, phase 1
* 40 kohm and 50 fF: about 1.4 ns, with the two inverters 2.2 ns behind P1 at tt
xrd1 c1 rd1 VSS rppd w=0.5u l=18.9u b=3
xcd1 rd1 VSS cap_cmim w=5.75u l=5.75u $ 50 fF
* bottom plate on VSS
xcbpd1 VSS VSS cparasitic c=0.26f
* 0.4u/0.8u, L 0.2 um on the slow-ramp inverter
xmdb1n bd1 rd1 VSS VSS sg13_lv_nmos w=0.4u l=0.2u ng=1
xmdb1p bd1 rd1 VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 $ 2x N
* 0.8u/1.6u: drives the P1DB driver and the P1D predriver
xmdc1n cd1 bd1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xmdc1p cd1 bd1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 2x N
* 0.8u/1.6u predriver
xmde1n ed1 cd1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xmde1p ed1 cd1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 2x N

* P1D and P1DB drivers
* 2.6u/5.2u: 0.4 pF
xmp1dn P1D ed1 VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=1
xmp1dp P1D ed1 VDD VDD sg13_lv_pmos w=5.2u l=0.13u ng=1 $ 2x N for equal edges
* 2u/4u: 0.3 pF
xmp1dbn P1DB cd1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp1dbp P1DB cd1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 2x N

* Non-overlap delay, phase 2
* same as phase 1
xrn2 a2 r2 VSS rppd w=0.5u l=36u b=3
xcn2 r2 VSS cap_cmim w=6.3u l=6.3u $ 60 fF
* bottom plate on VSS
xcbpn2 VSS VSS cparasitic c=0.3f
* 0.4u/0.8u, L 0.2 um on the slow-ramp inverter
xmn2n b2 r2 VSS VSS sg13_lv_nmos w=0.4u l=0.2u ng=1
xmn2p b2 r2 VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 $ 2x N
* 1u/2u: drives the P2B driver, the P2 predriver and the delay resistor
xmc2n c2 b2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmc2p c2 b2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 2x N
* 0.8u/1.6u predriver
xme2n e2 c2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xme2p e2 c2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 2x N

* P2 and P2B drivers
* 2.6u/5.2u: 0.22 pF
xmp2n P2 e2 VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=1
xmp2p P2 e2 VDD VDD sg13_lv_pmos w=5.2u l=0.13u ng=1 $ 2x N for equal edges
* 1.4u/2.8u: 0.2 pF
xmp2bn P2B c2 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
xmp2bp P2B c2 VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=1 $ 2x N

* Bottom-plate delay, phase 2
* same as phase 1
xrd2 c2 rd2 VSS rppd w=0.5u l=18.9u b=3
xcd2 rd2 VSS cap_cmim w=5.75u l=5.75u $ 50 fF
* bottom plate on VSS
xcbpd2 VSS VSS cparasitic c=0.26f
* 0.4u/0.8u, L 0.2 um on the slow-ramp inverter
xmdb2n bd2 rd2 VSS VSS sg13_lv_nmos w=0.4u l=0.2u ng=1
xmdb2p bd2 rd2 VDD VDD sg13_lv_pmos w=0.8u l=0.2u ng=1 $ 2x N
* 0.8u/1.6u: drives the P2DB driver, the P2D predriver and the DAC gates
xmdc2n cd2 bd2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xmdc2p cd2 bd2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 2x N
* 0.8u/1.6u predriver
xmde2n ed2 cd2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xmde2p ed2 cd2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 2x N

* P2D and P2DB drivers
* 2.6u/5.2u: 0.4 pF
xmp2dn P2D ed2 VSS VSS sg13_lv_nmos w=2.6u l=0.13u ng=1
xmp2dp P2D ed2 VDD VDD sg13_lv_pmos w=5.2u l=0.13u ng=1 $ 2x N for equal edges
* 2u/4u: 0.3 pF
xmp2dbn P2DB cd2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp2dbp P2DB cd2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 $ 2x N

* Comparator clock: high while P1 and CLK are both low
* 0.4u NMOS, 0.8u series PMOS
xmlan la P1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
xmlbn la clki VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 $ as xmlan
xmlcp ol P1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, 2x N
xmldp la clki ol VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 $ series pair, 2x N
* 0.3u/0.6u, then 0.6u/1.2u into the 20 fF LATCH line
xmlen lab la VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmlep lab la VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N
xmlfn LATCH lab VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ LATCH driver
xmlfp LATCH lab VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 2x N

* DAC gates: P2D AND Y, P2D AND YB
* 0.8u series NMOS, 0.6u PMOS NAND
xmdpa dpn Y ndp VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xmdpb ndp cd2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair
xmdpc dpn cd2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ parallel pair
xmdpd dpn Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ parallel pair
* 0.8u/1.6u: 0.1 pF in under 1 ns at ss_cold
xmdpon DACP dpn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xmdpop DACP dpn VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 2x N
* same NAND for YB
xmdna dnn YB ndn VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xmdnb ndn cd2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ series pair
xmdnc dnn cd2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ parallel pair
xmdnd dnn YB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ parallel pair
* 0.8u/1.6u: 0.1 pF
xmdnon DACN dnn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
xmdnop DACN dnn VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 $ 2x N

* Chopper divider: master-slave flip-flop on the P1 rising edge, data from its own inverse
* master passes while P1 is low, 0.3u NMOS and 0.6u PMOS transmission gates
xmtm1n m1 ckbm s3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmtm1p m1 c1 s3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ PMOS half of the gate
* 0.3u/0.6u storage inverters
xmim1n m2 m1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmim1p m2 m1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N
xmim2n m3 m2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ feedback inverter, minimum
xmim2p m3 m2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N
* master hold while P1 is high
xmtm2n m1 c1 m3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmtm2p m1 ckbm m3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ PMOS half of the gate
* slave passes while P1 is high
xmts1n s1 c1 m2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmts1p s1 ckbm m2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ PMOS half of the gate
* 0.3u/0.6u storage inverters
xmis1n s2 s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmis1p s2 s1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N
xmis2n s3 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ feedback inverter, minimum
xmis2p s3 s2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N
* slave hold while P1 is low
xmts2n s1 ckbm s3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmts2p s1 c1 s3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ PMOS half of the gate
* 0.3u/0.6u local inverse of c1 for the gates, so e1 carries only its driver
xmckn ckbm c1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmckp ckbm c1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N

* CH and CHB drivers
* 0.3u/0.6u isolates the storage nodes
xmq1n nq s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmq1p nq s2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N
xmq2n nqb s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as xmq1n
xmq2p nqb s1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N
* 1u/2u: 0.15 pF in under 1 ns at ss_cold
xmchn CH nq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmchp CH nq VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ 2x N for equal edges
xmchbn CHB nqb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ as xmchn
xmchbp CHB nqb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as xmchp

* Wire estimates
xcwclk clki VSS cparasitic c=5f
xcwc1 c1 VSS cparasitic c=5f
xcwc2 c2 VSS cparasitic c=5f
xcwcd2 cd2 VSS cparasitic c=5f
xcwe1 e1 VSS cparasitic c=3f
xcwe2 e2 VSS cparasitic c=3f
xcwed1 ed1 VSS cparasitic c=3f
xcwed2 ed2 VSS cparasitic c=3f
xcwr1 r1 VSS cparasitic c=1f
xcwr2 r2 VSS cparasitic c=1f
xcwrd1 rd1 VSS cparasitic c=1f
xcwrd2 rd2 VSS cparasitic c=1f
.ends clockgen
