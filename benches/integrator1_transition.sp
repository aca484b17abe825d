* First integrator drift under bit patterns 10, 1101 and 1110 and their complements
.include integrator1_fixture.sp

* Force the bit as the latch would, 2 ns after CLK falls, in segments of one period: 10 in clocks
* 2 to 5, 1101 in 7 to 10, 0010 in 13 to 16, 1110 in 17 to 20, 0001 in 23 to 26, and 10 in the other
* chopper phase in 29 to 32. The clocks between them bring each pattern in with the bit that it would
* have had before it. The patterns with a transition every clock come first and last, so that a slow
* drift of the bias does not read as a charge per transition.
vy ys 0 pwl(0 0 137n 0 138n {vdd} 387n {vdd} 388n 0 637n 0 638n {vdd} 887n {vdd} 888n 0 1137n 0 1138n {vdd} 1387n {vdd} 1388n 0 1637n 0 1638n {vdd} 2387n {vdd} 2388n 0 2637n 0 2638n {vdd} 2887n {vdd} 2888n 0 3887n 0 3888n {vdd} 4137n {vdd} 4138n 0 4387n 0 4388n {vdd} 5137n {vdd} 5138n 0 5387n 0 5388n {vdd} 5887n {vdd} 5888n 0 6637n 0 6638n {vdd} 6887n {vdd} 6888n 0 7387n 0 7388n {vdd} 7637n {vdd} 7638n 0 7887n 0 7888n {vdd} 8137n {vdd} 8138n 0)
vyb ybs 0 pwl(0 {vdd} 137n {vdd} 138n 0 387n 0 388n {vdd} 637n {vdd} 638n 0 887n 0 888n {vdd} 1137n {vdd} 1138n 0 1387n 0 1388n {vdd} 1637n {vdd} 1638n 0 2387n 0 2388n {vdd} 2637n {vdd} 2638n 0 2887n 0 2888n {vdd} 3887n {vdd} 3888n 0 4137n 0 4138n {vdd} 4387n {vdd} 4388n 0 5137n 0 5138n {vdd} 5387n {vdd} 5388n 0 5887n 0 5888n {vdd} 6637n {vdd} 6638n 0 6887n 0 6888n {vdd} 7387n {vdd} 7388n 0 7637n 0 7638n {vdd} 7887n {vdd} 7888n 0 8137n 0 8138n {vdd})

* shunt at +FS/2 for the patterns with three ones in four and -FS/2 for their complements
vinp inps cms pwl(0 0 1406n 0 1407n 7.5m 2906n 7.5m 2907n -7.5m 4156n -7.5m 4157n 7.5m 5406n 7.5m 5407n -7.5m 6656n -7.5m 6657n 0)
vinn inns cms pwl(0 0 1406n 0 1407n -7.5m 2906n -7.5m 2907n 7.5m 4156n 7.5m 4157n -7.5m 5406n -7.5m 5407n 7.5m 6656n 7.5m 6657n 0)

* normal operation
vcal cals 0 0

.tran 0.2n 8.45u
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
