* Whole modulator at +15 mV from a supply ramp
.include ../circuits/modulator.sp

* supply ramp through the source resistance, with the package decoupling
vdd vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdda 1
csup vdda 0 100p

* clock from the bench, 4 MHz, 1 ns edges, with the pad and wire capacitance
vclk clks 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clks clk 100
cclk clk 0 0.5p

* shunt input, +15 mV differential around ground
vinp inps 0 7.5m
vinn inns 0 -7.5m
rinp inps inp 100
rinn inns inn 100

* references, excluded from the supply current
vrefp vrefps 0 0.3
vrefn vrefns 0 0
rrefp vrefps vrefp 20
rrefn vrefns vrefn 20
vcal cals 0 0
rcal cals cal 1k

xdut vdda 0 inp inn vrefp vrefn clk cal dout modulator

* logic input on DOUT
xldp dl dout vdda vdda sg13_lv_pmos w=0.84u l=0.13u
xldn dl dout 0 0 sg13_lv_nmos w=0.42u l=0.13u
cdoutw dout 0 20f
cdl dl 0 2f

* Shunt every node with 1 Tohm, because without it ngspice stops at a CLK edge at ff_hot with 'timestep too small'.
.options rshunt=1e12
.tran 0.2n 80.01u
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(dout) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ch)
run
wrdata modulator_dc.txt v(clk) v(dout) i(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ch)
rusage time
.endc
.end
