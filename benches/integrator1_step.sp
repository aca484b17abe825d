* First integrator settling, DAC steps at zero input and full-scale input against the bit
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

* bit from the bench, alternating every clock, moving 2 ns after CLK falls as the latch would
vy ys 0 pulse(0 {vdd} 127n 1n 1n 249n 500n)
vyb ybs 0 pulse({vdd} 0 127n 1n 1n 249n 500n)
ry ys y 1k
ryb ybs yb 1k

* input: zero for clocks 0 to 47, then -FS in clocks with the bit at 1 and +FS in the others
vinp inps 0 pwl(0 0 11885n 0 11886n -15m 12135n -15m 12136n 15m 12385n 15m 12386n -15m 12635n -15m 12636n 15m 12885n 15m 12886n -15m 13135n -15m 13136n 15m 13385n 15m 13386n -15m 13635n -15m 13636n 15m 13885n 15m 13886n -15m 14135n -15m 14136n 15m 14385n 15m)
vinn inns 0 pwl(0 0 11885n 0 11886n 15m 12135n 15m 12136n -15m 12385n -15m 12386n 15m 12635n 15m 12636n -15m 12885n -15m 12886n 15m 13135n 15m 13136n -15m 13385n -15m 13386n 15m 13635n 15m 13636n -15m 13885n -15m 13886n 15m 14135n 15m 14136n -15m 14385n -15m)
rinp inps inp 100
rinn inns inn 100

* references
vrefp vrefps 0 0.3
vrefn vrefns 0 0
rrefp vrefps vrefp 20
rrefn vrefns vrefn 20
vcal cals 0 0
rcal cals cal 1k

* first integrator with its next stages as load
xint1 inp inn vrefp vrefn vcmi vcmo cal ib1 x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dacp dacn ch chb vdd 0 integrator1
xint2 x1p x1n vcmi vcmo ib2 x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
xsum inp inn x1p x1n x2p x2n vcmc cal sump sumn p1 p1b p2 p2b vdd 0 summer
xcmp sump sumn latch yc ycb doutc vdd 0 comparator
cdout doutc 0 25f

.tran 0.2n 14.3u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(p2d) v(p2) v(x1p) v(x1n)
run
wrdata integrator1_step.txt v(p2d) v(p2) v(x1p) v(x1n)
.endc
.end
