* First integrator settling, DAC steps at zero input and at full-scale input against the bit
.include integrator1_fixture.sp

* Force the bit as the latch would, 2 ns after CLK falls, in the pattern 1001, so that the sign of each
* step runs against the chopper phase and the chopper's own jump of x1 can be told from settling.
vy ys 0 pwl(0 0 137n 0 138n {vdd} 387n {vdd} 388n 0 887n 0 888n {vdd} 1387n {vdd} 1388n 0 1887n 0 1888n {vdd} 2387n {vdd} 2388n 0 2887n 0 2888n {vdd} 3387n {vdd} 3388n 0 3887n 0 3888n {vdd} 4387n {vdd} 4388n 0)
vyb ybs 0 pwl(0 {vdd} 137n {vdd} 138n 0 387n 0 388n {vdd} 887n {vdd} 888n 0 1387n 0 1388n {vdd} 1887n {vdd} 1888n 0 2387n 0 2388n {vdd} 2887n {vdd} 2888n 0 3387n 0 3388n {vdd} 3887n {vdd} 3888n 0 4387n 0 4388n {vdd})

* input: zero up to clock 9, then -FS in clocks with the bit at 1 and +FS in the others
vinp inps cms pwl(0 0 2406n 0 2407n 15m 2656n 15m 2657n -15m 2906n -15m 2907n -15m 3156n -15m 3157n 15m 3406n 15m 3407n 15m 3656n 15m 3657n -15m 3906n -15m 3907n -15m 4156n -15m 4157n 15m)
vinn inns cms pwl(0 0 2406n 0 2407n -15m 2656n -15m 2657n 15m 2906n 15m 2907n 15m 3156n 15m 3157n -15m 3406n -15m 3407n -15m 3656n -15m 3657n 15m 3906n 15m 3907n 15m 4156n 15m 4157n -15m)

* normal operation
vcal cals 0 0

.tran 0.2n 4.65u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(ch) v(p1d) v(p2d) v(p2) v(x1p) v(x1n)
run
rusage time
wrdata integrator1_step.txt v(ch) v(p1d) v(p2d) v(p2) v(x1p) v(x1n)
.endc
.end
