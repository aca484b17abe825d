* Clock coupling case, written for tests/test_coupling.py
.subckt clocked CH CHB OUT VDD VSS
X0 VSS bias out VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u
X1 quiet CH out VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u
X2 split CHB VSS VSS sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=2u
* balanced: 2.0 fF against 2.2 fF
Cw0 CH bias 2.0e-15
Cw1 CHB bias 2.2e-15
* unbalanced: 3.0 fF against 1.0 fF
Cw2 CH out 3.0e-15
Cw3 CHB out 1.0e-15
* split and in either order: 1.2 + 0.8 fF against 0.5 + 1.6 fF
Cw4 CH split 1.2e-15
Cw5 split CH 0.8e-15
Cw6 split CHB 0.5e-15
Cw7 CHB split
+ 1.6e-15
* coupling to a supply and between the clocks, never a victim here
Cw8 CH VSS 20e-15
Cw9 CH CHB 1.4e-15
.ends clocked
