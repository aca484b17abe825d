* First integrator drift under bit patterns 10, 1101 and 1110 and their complements
.include integrator1_fixture.sp

* Force the bit as the latch would, 2 ns after CLK falls, in segments of one period: 10 in clocks
* 2 to 5, 1101 in 8 to 11, 0010 in 14 to 17, 1100 in 18 to 21, 1110 in 22 to 25, 0001 in 28 to 31,
* and 10 in the other chopper phase in 33 to 36. The clocks between them bring each pattern in with
* the bit that it would have had before it. The patterns with a transition every clock come first
* and last, so that a slow drift of the bias does not read as a charge per transition.
vy ys 0 pwl(0 0 137n 0 138n {vdd} 387n {vdd} 388n 0 637n 0 638n {vdd} 887n {vdd} 888n 0 1137n 0 1138n {vdd} 1387n {vdd} 1388n 0 1637n 0 1638n {vdd} 2637n {vdd} 2638n 0 2887n 0 2888n {vdd} 3137n {vdd} 3138n 0 4137n 0 4138n {vdd} 4387n {vdd} 4388n 0 4637n 0 4638n {vdd} 5137n {vdd} 5138n 0 5637n 0 5638n {vdd} 6387n {vdd} 6388n 0 6887n 0 6888n {vdd} 7137n {vdd} 7138n 0 7887n 0 7888n {vdd} 8137n {vdd} 8138n 0 8387n 0 8388n {vdd} 8637n {vdd} 8638n 0 8887n 0 8888n {vdd} 9137n {vdd} 9138n 0)
vyb ybs 0 pwl(0 {vdd} 137n {vdd} 138n 0 387n 0 388n {vdd} 637n {vdd} 638n 0 887n 0 888n {vdd} 1137n {vdd} 1138n 0 1387n 0 1388n {vdd} 1637n {vdd} 1638n 0 2637n 0 2638n {vdd} 2887n {vdd} 2888n 0 3137n 0 3138n {vdd} 4137n {vdd} 4138n 0 4387n 0 4388n {vdd} 4637n {vdd} 4638n 0 5137n 0 5138n {vdd} 5637n {vdd} 5638n 0 6387n 0 6388n {vdd} 6887n {vdd} 6888n 0 7137n 0 7138n {vdd} 7887n {vdd} 7888n 0 8137n 0 8138n {vdd} 8387n {vdd} 8388n 0 8637n 0 8638n {vdd} 8887n {vdd} 8888n 0 9137n 0 9138n {vdd})

* shunt at +FS/2 for the patterns with three ones in four, -FS/2 for their complements, 0 otherwise
vinp inps cms pwl(0 0 1406n 0 1407n 7.5m 2906n 7.5m 2907n -7.5m 4406n -7.5m 4407n 0 5406n 0 5407n 7.5m 6406n 7.5m 6407n -7.5m 7906n -7.5m 7907n 0)
vinn inns cms pwl(0 0 1406n 0 1407n -7.5m 2906n -7.5m 2907n 7.5m 4406n 7.5m 4407n 0 5406n 0 5407n -7.5m 6406n -7.5m 6407n 7.5m 7906n 7.5m 7907n 0)

* normal operation
vcal cals 0 0

.tran 0.2n 9.45u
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
