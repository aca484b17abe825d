* First integrator in calibration, input shorted, shunt at 0, +30 mV and -30 mV
.include ../circuits/integrator1.sp
.include ../circuits/integrator2.sp

* supply ramp through the source resistance, with the package decoupling
vdd vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 1
csup vdd 0 100p

* bias and clocks, the clock through its source resistance and pad capacitance
xbias vdd 0 ib1 ib2 vcmi vcmo vcmc bias
vclk clks 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clks clk 100
cclk clk 0 0.5p
xclk clk y yb p1 p1b p1d p1db p2 p2b p2d p2db latch dacp dacn ch chb vdd 0 clockgen

* same alternating bit in every segment
vy ys 0 pulse(0 {vdd} 127n 1n 1n 249n 500n)
vyb ybs 0 pulse({vdd} 0 127n 1n 1n 249n 500n)
ry ys y 1k
ryb ybs yb 1k

* shunt voltage: 0 in clocks 32 to 47, +30 mV in 48 to 63, -30 mV in 64 to 79
vinp inps 0 pwl(0 0 11885n 0 11886n 15m 15885n 15m 15886n -15m)
vinn inns 0 pwl(0 0 11885n 0 11886n -15m 15885n -15m 15886n 15m)
rinp inps inp 100
rinn inns inn 100

* references and calibration held high
vrefp vrefps 0 0.3
vrefn vrefns 0 0
rrefp vrefps vrefp 20
rrefn vrefns vrefn 20
vcal cals 0 pwl(0 0 1u {vdd})
rcal cals cal 1k

* first integrator with its next stages as load
xint1 inp inn vrefp vrefn vcmi vcmo cal ib1 x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dacp dacn ch chb vdd 0 integrator1
xint2 x1p x1n vcmi vcmo ib2 x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
xsum inp inn x1p x1n x2p x2n vcmc cal sump sumn p1 p1b p2 p2b vdd 0 summer
xcmp sump sumn latch yc ycb doutc vdd 0 comparator
cdout doutc 0 25f

* x1 in the hold phase at the start of clocks 32, 48, 64 and 80
.tran 0.2n 20.2u
.control
save v(x1p) v(x1n)
run
meas tran p32 find v(x1p) at=8.1u
meas tran n32 find v(x1n) at=8.1u
meas tran p48 find v(x1p) at=12.1u
meas tran n48 find v(x1n) at=12.1u
meas tran p64 find v(x1p) at=16.1u
meas tran n64 find v(x1n) at=16.1u
meas tran p80 find v(x1p) at=20.1u
meas tran n80 find v(x1n) at=20.1u
let rate_zero = ((p48 - n48) - (p32 - n32)) / 16
let rate_plus = ((p64 - n64) - (p48 - n48)) / 16
let rate_minus = ((p80 - n80) - (p64 - n64)) / 16
let shift_plus = abs(rate_plus - rate_zero)
let shift_minus = abs(rate_minus - rate_zero)
let cal_drift_uv = rate_zero * 1e6
let cal_shift_uv = 1e6 * (shift_plus gt shift_minus) * shift_plus + 1e6 * (shift_plus le shift_minus) * shift_minus
print cal_drift_uv cal_shift_uv
.endc
.end
