* First integrator
.subckt integrator1 INP INN VREFP VREFN VCMI VCMO CAL IB1 X1P X1N P1 P1B P1D P1DB P2 P2B P2D P2DB DACP DACN CH CHB VDD VSS
xsc INP INN VREFP VREFN VCMI CAL xp xn X1P X1N P1 P1B P1D P1DB P2 P2B P2D P2DB DACP DACN VDD VSS switchcap1
xota xp xn X1P X1N IB1 VCMO CH CHB P1 P1B P2 P2B VDD VSS ota1
.ends integrator1
