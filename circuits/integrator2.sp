* Second integrator
.subckt integrator2 X1P X1N VCMI VCMO IB2 X2P X2N P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
xsc X1P X1N VCMI VCMO xp xn X2P X2N P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS switchcap2
xota xp xn X2P X2N IB2 VCMO P1 P1B P2 P2B VDD VSS ota2
.ends integrator2
