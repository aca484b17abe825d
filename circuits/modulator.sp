* Second-order CIFF modulator
.include integrator1.sp
.include integrator2.sp

.subckt modulator VDD VSS INP INN VREFP VREFN CLK CAL DOUT
xbias VDD VSS ib1 ib2 vcmi vcmo vcmc bias
xclk CLK y yb p1 p1b p1d p1db p2 p2b p2d p2db latch dacp dacn ch chb VDD VSS clockgen
xint1 INP INN VREFP VREFN vcmi vcmo CAL ib1 x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db dacp dacn ch chb VDD VSS integrator1
xint2 x1p x1n vcmi vcmo ib2 x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db VDD VSS integrator2
xsum INP INN x1p x1n x2p x2n vcmc CAL sump sumn p1 p1b p2 p2b VDD VSS summer
xcmp sump sumn latch y yb DOUT VDD VSS comparator
.ends modulator
