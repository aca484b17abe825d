* Comparator offset for the model, a slow ramp through the decision point
.include ../circuits/comparator.sp

.param vcm={0.7*vdd}

* supplies through the package resistance and decoupling
vsup vsups 0 {vdd}
rsup vsups vdd 1
csup vdd 0 10p
vsupc vsupcs 0 {vdd}
rsupc vsupcs vddc 1
csupc vddc 0 10p

* comparator clock, falls at 0 and rises at 130 ns of every 250 ns clock
vlatch latchsrc 0 pulse(0 {vdd} 130n 0.7n 0.7n 119.3n 250n)
rlatch latchsrc latch 100

* differential ramp from -60 mV to +60 mV over 24 decisions, 5 mV a decision, around the summer's reset
* level; the loop shapes the comparator's offset, so the coarse step is enough
vinp inpsrc 0 pwl(0 {vcm-30m} 6u {vcm+30m})
vinn innsrc 0 pwl(0 {vcm+30m} 6u {vcm-30m})
rinp inpsrc inpsw 1k
rinn innsrc innsw 1k

* sampling switches, open 5 ns before LATCH rises so the inputs float like the summer nodes
vsw sw 0 pulse(0 {vdd} 5n 0.7n 0.7n 119.3n 250n)
vswb swb 0 pulse({vdd} 0 5n 0.7n 0.7n 119.3n 250n)
xswpn inpsw sw sump 0 sg13_lv_nmos w=1u l=0.13u ng=1
xswpp inpsw swb sump vdd sg13_lv_pmos w=2u l=0.13u ng=1
xswnn innsw sw sumn 0 sg13_lv_nmos w=1u l=0.13u ng=1
xswnp innsw swb sumn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* summing capacitance, 1 pF a side
xcsp sump 0 cap_cmim w=25.8u l=25.8u
xcsn sumn 0 cap_cmim w=25.8u l=25.8u

* device under test and its DOUT load
xdut sump sumn latch y yb dout vddc 0 comparator
cdout dout 0 25f

* Shunt every node with 1 Tohm, because without it ngspice stops at a LATCH edge with 'timestep too small'.
.options rshunt=1e12

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(latch) v(y) v(sump) v(sumn)
tran 0.05n 6.1u 0 0.2n
wrdata comparator_params.txt v(latch) v(y) v(sump) v(sumn)
rusage time
.endc
.end
