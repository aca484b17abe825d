* StrongARM comparator with SR latch
.subckt comparator SUMP SUMN LATCH Y YB DOUT VDD VSS

* Clocked tail
* 2u/0.13u: 1 mV resolves in 1.4 ns at ss_cold, 0.3 uA average at 4 MHz
xmtail tail LATCH VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* Input pair
* 2u/0.2u: gate about 3 fF each, differential kickback into 1 pF a few uV
xmin1 xp SUMP tail VSS sg13_lv_nmos w=2u l=0.2u ng=1
xmin2 xn SUMN tail VSS sg13_lv_nmos w=2u l=0.2u ng=1 $ matched to xmin1

* Regenerative pair
* 1u/0.13u: minimum length for fast regeneration, small load on the input pair
xmn3 lp ln xp VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmn4 ln lp xn VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ matched to xmn3
xmp5 lp ln VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 1u/0.13u, as xmn3
xmp6 ln lp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ matched to xmp5

* Precharge while LATCH is low
* 0.5u/0.13u: recharges about 5 fF in well under 1 ns
xmpr1 lp LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpr2 ln LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xmpr1
xmpr3 xp LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xmpr1, input-pair drain
xmpr4 xn LATCH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xmpr3

* Output buffers
* The StrongARM nodes see only these inverters, whose input load is the same whatever the latch
* holds. Driving the latch directly made each decision favour the opposite of the last one.
* 0.3u/0.5u: small load on lp and ln
xmb1n lpinv lp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmb1p lpinv lp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ P about 1.7x N for a mid-rail threshold
xmb2n lninv ln VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matched to xmb1n
xmb2p lninv ln VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ matched to xmb1p
* 0.5u/1u: drives the two latch gates of its side
xmb3n setb lpinv VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmb3p setb lpinv VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x N for equal edges
xmb4n resetb lninv VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matched to xmb3n
xmb4p resetb lninv VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ matched to xmb3p

* NAND SR latch, active-low set from lp
* 0.6u NMOS stacks and 0.5u PMOS: Y and YB into about 20 fF in 0.3 ns
xmy1 Y setb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmy2 Y YB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xmy1
xmy3 Y YB ny VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stack of two, 0.6u
xmy4 ny setb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stack of two, 0.6u
xmyb1 YB resetb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ mirror of xmy1
xmyb2 YB Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ mirror of xmy2
xmyb3 YB Y nyb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ mirror of xmy3
xmyb4 nyb resetb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ mirror of xmy4

* DOUT buffer
* 0.3u/0.6u first stage keeps the load on Y small
xmd1n doutb Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmd1p doutb Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x N for equal edges
* 0.6u/1.2u: 25 fF in about 0.3 ns
xmd2n DOUT doutb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xmd2p DOUT doutb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ 2x N for equal edges
* copy of the first stage on YB, so the latch sees equal loads
xmdbn ybdummy YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmdbp ybdummy YB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ matched to xmd1p

* Wire estimates
xcwsp SUMP VSS cparasitic c=5f
xcwsn SUMN VSS cparasitic c=5f
xcwlp lp VSS cparasitic c=2f
xcwln ln VSS cparasitic c=2f
xcwxp xp VSS cparasitic c=1f
xcwxn xn VSS cparasitic c=1f
xcwy Y VSS cparasitic c=10f
xcwyb YB VSS cparasitic c=10f
xcwlat LATCH VSS cparasitic c=5f
.ends comparator
