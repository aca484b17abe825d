* pair, extracted by Magic
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=2u l=1u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=20p ps=0.1m w=2u l=0.5u pre_layout=0
X4 A B cap_cmim l=10u w=10u
X5 VSS VSS cap_cmim l=10u w=10u
X6 A G A VSS sg13_lv_nmos ad=0.3p pd=1u as=0.3p ps=1u w=1u l=0.5u pre_layout=0
X7 A G A VSS sg13_lv_nmos ad=0.3p pd=1u as=0.3p ps=1u w=1u l=0.5u pre_layout=0
Cw0 A B 1.5e-15
Cw1 G VSS 2e-16
.ends pair
