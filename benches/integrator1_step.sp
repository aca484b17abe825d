* First integrator settling, DAC steps at zero input and full-scale input against the bit
.include integrator1_fixture.sp

* bit from the bench, 1 in even clocks, moving 2 ns after CLK falls as the latch would
vy ys 0 pulse(0 {vdd} 137n 1n 1n 249n 500n)
vyb ybs 0 pulse({vdd} 0 137n 1n 1n 249n 500n)

* input: zero up to clock 7, then -FS in clocks with the bit at 1 and +FS in the others
vinp inps cms pwl(0 0 1896n 0 1897n -15m 2146n -15m 2147n 15m 2396n 15m 2397n -15m 2646n -15m 2647n 15m 2896n 15m 2897n -15m 3146n -15m 3147n 15m 3396n 15m 3397n -15m 3646n -15m 3647n 15m 3896n 15m 3897n -15m)
vinn inns cms pwl(0 0 1896n 0 1897n 15m 2146n 15m 2147n -15m 2396n -15m 2397n 15m 2646n 15m 2647n -15m 2896n -15m 2897n 15m 3146n 15m 3147n -15m 3396n -15m 3397n 15m 3646n 15m 3647n -15m 3896n -15m 3897n 15m)

* normal operation
vcal cals 0 0

.tran 0.2n 4.15u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(p1d) v(p2d) v(p2) v(x1p) v(x1n)
run
rusage time
wrdata integrator1_step.txt v(p1d) v(p2d) v(p2) v(x1p) v(x1n)
.endc
.end
