* Open-switch leak with the input below VSS

* Each switch has its gate and bulk on VSS. The figures are current magnitudes.

* input switch, 16 um, 30 mV across below VSS, lower terminal first
vlow16 low16 0 -0.13
vhigh16 high16 0 -0.1
xlow16 low16 0 high16 0 sg13_lv_nmos w=16u l=0.13u ng=2
* the same switch with the 30 mV the other way
vrev16 rev16 0 -0.07
vmid16 mid16 0 -0.1
xrev16 rev16 0 mid16 0 sg13_lv_nmos w=16u l=0.13u ng=2
* the same switch with both terminals at -0.1 V, junctions only
vjd16 jd16 0 -0.1
vjs16 js16 0 -0.1
xjun16 jd16 0 js16 0 sg13_lv_nmos w=16u l=0.13u ng=2
* bottom-plate tie, 24 um, plate at -0.1 V and the other side on VSS
vplate24 plate24 0 -0.1
xtie24 plate24 0 0 0 sg13_lv_nmos w=24u l=0.13u ng=4

.op
.control
run
let leak_16u_30mv_na = i(vlow16)*1e9
let leak_16u_reverse_na = -i(vrev16)*1e9
let junction_16u_pa = i(vjd16)*1e12
let leak_24u_tie_na = i(vplate24)*1e9
print leak_16u_30mv_na leak_16u_reverse_na junction_16u_pa leak_24u_tie_na
.endc
.end
