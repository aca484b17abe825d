* First integrator offset with the input shorted, CAL low and then high
.include integrator1_fixture.sp

* Force the bit as the latch would, 2 ns after CLK falls. Clocks 2 to 5 and 7 to 10 alternate in
* opposite phase against the chopper, with CAL low. Clocks 11 to 14 and 17 to 20 do the same with CAL
* high. A repeated bit at clock 6 and at clock 16 moves the phase.
vy ys 0 pwl(0 0 137n 0 138n {vdd} 387n {vdd} 388n 0 637n 0 638n {vdd} 887n {vdd} 888n 0 1137n 0 1138n {vdd} 1387n {vdd} 1388n 0 1887n 0 1888n {vdd} 2137n {vdd} 2138n 0 2387n 0 2388n {vdd} 2637n {vdd} 2638n 0 2887n 0 2888n {vdd} 3137n {vdd} 3138n 0 3387n 0 3388n {vdd} 3637n {vdd} 3638n 0 3887n 0 3888n {vdd} 4387n {vdd} 4388n 0 4637n 0 4638n {vdd} 4887n {vdd} 4888n 0 5137n 0 5138n {vdd} 5387n {vdd} 5388n 0)
vyb ybs 0 pwl(0 {vdd} 137n {vdd} 138n 0 387n 0 388n {vdd} 637n {vdd} 638n 0 887n 0 888n {vdd} 1137n {vdd} 1138n 0 1387n 0 1388n {vdd} 1887n {vdd} 1888n 0 2137n 0 2138n {vdd} 2387n {vdd} 2388n 0 2637n 0 2638n {vdd} 2887n {vdd} 2888n 0 3137n 0 3138n {vdd} 3387n {vdd} 3388n 0 3637n 0 3638n {vdd} 3887n {vdd} 3888n 0 4387n 0 4388n {vdd} 4637n {vdd} 4638n 0 4887n 0 4888n {vdd} 5137n {vdd} 5138n 0 5387n 0 5388n {vdd})

* shunt shorted at the input common mode, through the source resistance
vinp inps cms 0
vinn inns cms 0

* CAL rising in the integrating phase of clock 10
vcal cals 0 pwl(0 0 2650n 0 2651n {vdd})

.tran 0.2n 5.45u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(p1d) v(ch) v(y) v(x1p) v(x1n)
run
rusage time
wrdata integrator1_offset.txt v(clk) v(p1d) v(ch) v(y) v(x1p) v(x1n)
.endc
.end
