* First integrator with its next stages, started from an operating point
* The deck around it drives ys, ybs (the bit), inps, inns (the shunt, against its common mode cms)
* and cals.
.include ../circuits/integrator1.sp
.include ../circuits/integrator2.sp
.include opstart.sp

* supply with the package decoupling
vdd vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* bias and clocks, the clock through its source resistance and pad capacitance
* CLK starts 10 ns in, because an edge at t = 0 stops the first step with 'timestep too small'.
xbias vdd 0 ib1 ib2 vcmi vcmo vcmc bias
vclk clks 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clks clk 100
cclk clk 0 0.5p
xclk clk y yb p1 p1b p1d p1db p2 p2b p2d p2db latch dacp dacn ch chb vdd 0 clockgen

* input common mode of the shunt, -0.1 V to 0.1 V
.param vcm=0
vcms cms 0 {vcm}

* bit, shunt and CAL through their source resistances
ry ys y 1k
ryb ybs yb 1k
rinp inps inp 100
rinn inns inn 100
rcal cals cal 1k

* references
vrefp vrefps 0 0.3
vrefn vrefns 0 0
rrefp vrefps vrefp 20
rrefn vrefns vrefn 20

* first integrator with its next stages as load
xint1 inp inn vrefp vrefn vcmi vcmo cal ib1 x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dacp dacn ch chb vdd 0 integrator1
xint2 x1p x1n vcmi vcmo ib2 x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
xsum inp inn x1p x1n x2p x2n vcmc cal sump sumn p1 p1b p2 p2b vdd 0 summer
xcmp sump sumn latch yc ycb doutc vdd 0 comparator
cdout doutc 0 25f

* Shunt every node with 1 Tohm (1 pA per volt), because without it ngspice stops at a CLK edge at
* ff_hot with 'timestep too small' on vdd.
.options rshunt=1e12

* Lower gmin to 1e-14 S, because with C_S1 drawn smaller (a planted fault) the first step after the
* operating-point paths open stopped with 'timestep too small' on vdd at ss_cold.
.options gmin=1e-14

* operating point with both integrators reset
xop1 xint1.xp xint1.xn x1p x1n vcmi vcmo xint1.xota.cmfb xint1.xota.vbn opstart
xop2 xint2.xp xint2.xn x2p x2n vcmi vcmo xint2.xota.cmfb xint2.xota.vbn opstart
