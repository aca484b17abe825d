* First integrator in calibration, shunt at 0 and +-30 mV around ground and from ground
.include integrator1_fixture.sp

* bit from the bench, 1 in even clocks, moving 2 ns after CLK falls as the latch would
vy ys 0 pulse(0 {vdd} 137n 1n 1n 249n 500n)
vyb ybs 0 pulse({vdd} 0 137n 1n 1n 249n 500n)

* Shunt at 0 in clocks 2 to 5, +30 mV and -30 mV around ground in clocks 6 to 9 and 10 to 13,
* and +30 mV and -30 mV with INN on ground (the low-side connection) in clocks 14 to 17 and 18 to 21.
vinp inps cms pwl(0 0 1406n 0 1407n 15m 2406n 15m 2407n -15m 3406n -15m 3407n 30m 4406n 30m 4407n -30m)
vinn inns cms pwl(0 0 1406n 0 1407n -15m 2406n -15m 2407n 15m 3406n 15m 3407n 0 4406n 0 4407n 0)

* calibration held high
vcal cals 0 {vdd}

.tran 0.2n 5.7u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(p1d) v(ch) v(y) v(x1p) v(x1n)
run
rusage time
wrdata integrator1_cal.txt v(clk) v(p1d) v(ch) v(y) v(x1p) v(x1n)
.endc
.end
