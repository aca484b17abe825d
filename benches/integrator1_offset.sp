* First integrator offset with the input shorted, CAL low and then high
.include integrator1_fixture.sp

* Force the bit as the latch would, 2 ns after CLK falls. The bit alternates in two clocks of each
* chopper phase and mode, in the order normal, calibration, calibration, normal, so that a slow drift
* of the bias cancels in the difference of the modes. A repeated 0 at clocks 4 and 12 and a repeated 1
* at clock 8 move the phase, and leave both modes with the same mean x1, because the integrator leaks
* in proportion to x1.
vy ys 0 pwl(0 0 137n 0 138n {vdd} 387n {vdd} 388n 0 637n 0 638n {vdd} 887n {vdd} 888n 0 1387n 0 1388n {vdd} 1637n {vdd} 1638n 0 1887n 0 1888n {vdd} 2387n {vdd} 2388n 0 2637n 0 2638n {vdd} 2887n {vdd} 2888n 0 3387n 0 3388n {vdd} 3637n {vdd} 3638n 0)
vyb ybs 0 pwl(0 {vdd} 137n {vdd} 138n 0 387n 0 388n {vdd} 637n {vdd} 638n 0 887n 0 888n {vdd} 1387n {vdd} 1388n 0 1637n 0 1638n {vdd} 1887n {vdd} 1888n 0 2387n 0 2388n {vdd} 2637n {vdd} 2638n 0 2887n 0 2888n {vdd} 3387n {vdd} 3388n 0 3637n 0 3638n {vdd})

* shunt shorted at the input common mode, through the source resistance
vinp inps cms 0
vinn inns cms 0

* CAL high from clock 4 to clock 11, switched in the integrating phase
vcal cals 0 pwl(0 0 910n 0 911n {vdd} 2910n {vdd} 2911n 0)

.tran 0.2n 3.95u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(p1d) v(ch) v(y) v(x1p) v(x1n) v(vcmo)
run
rusage time
wrdata integrator1_offset.txt v(clk) v(p1d) v(ch) v(y) v(x1p) v(x1n) v(vcmo)
.endc
.end
