* First integrator drift under bit patterns 10, 1101 and 1110 and their complements
.include integrator1_fixture.sp

* Force the bit as the latch would, 2 ns after CLK falls, in segments of four clocks:
* 10 in clocks 2 to 5 and, in the other chopper phase, 7 to 10; 1101 in 12 to 15 at +FS/2;
* 1110 in 18 to 21 at +FS/2; 0010 in 22 to 25 and 0001 in 28 to 31 at -FS/2. The clocks
* between them bring each pattern in with the bit that it would have had before it.
vy ys 0 pwl(0 0 137n 0 138n {vdd} 387n {vdd} 388n 0 637n 0 638n {vdd} 887n {vdd} 888n 0 1137n 0 1138n {vdd} 1387n {vdd} 1388n 0 1887n 0 1888n {vdd} 2137n {vdd} 2138n 0 2387n 0 2388n {vdd} 2637n {vdd} 2638n 0 2887n 0 2888n {vdd} 3637n {vdd} 3638n 0 3887n 0 3888n {vdd} 4387n {vdd} 4388n 0 4637n 0 4638n {vdd} 5387n {vdd} 5388n 0 6137n 0 6138n {vdd} 6387n {vdd} 6388n 0 6887n 0 6888n {vdd} 7137n {vdd} 7138n 0 7887n 0 7888n {vdd} 8137n {vdd} 8138n 0)
vyb ybs 0 pwl(0 {vdd} 137n {vdd} 138n 0 387n 0 388n {vdd} 637n {vdd} 638n 0 887n 0 888n {vdd} 1137n {vdd} 1138n 0 1387n 0 1388n {vdd} 1887n {vdd} 1888n 0 2137n 0 2138n {vdd} 2387n {vdd} 2388n 0 2637n 0 2638n {vdd} 2887n {vdd} 2888n 0 3637n 0 3638n {vdd} 3887n {vdd} 3888n 0 4387n 0 4388n {vdd} 4637n {vdd} 4638n 0 5387n 0 5388n {vdd} 6137n {vdd} 6138n 0 6387n 0 6388n {vdd} 6887n {vdd} 6888n 0 7137n 0 7138n {vdd} 7887n {vdd} 7888n 0 8137n 0 8138n {vdd})

* shunt at 0, then +FS/2 from clock 11 and -FS/2 from clock 22, around ground
vinp inps cms pwl(0 0 2656n 0 2657n 7.5m 5406n 7.5m 5407n -7.5m)
vinn inns cms pwl(0 0 2656n 0 2657n -7.5m 5406n -7.5m 5407n 7.5m)

* normal operation
vcal cals 0 0

.tran 0.2n 8.2u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(p1d) v(ch) v(y) v(x1p) v(x1n)
run
rusage time
wrdata integrator1_transition.txt v(clk) v(p1d) v(ch) v(y) v(x1p) v(x1n)
.endc
.end
