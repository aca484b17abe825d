* Clock coupling case with a garbled capacitor, written for tests/test_coupling.py
.subckt clocked CH CHB OUT VDD VSS
Cw0 CH OUT 2.0e-15
Cw1 CHB OUT 2.0e-1S
.ends clocked
