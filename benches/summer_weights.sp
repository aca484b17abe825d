* Summer weights of the input, x1 and x2 paths

* supply through the source resistance, with the package decoupling
vdd vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* bias for VCMC, with the IB1 and IB2 loads that the OTAs would present
xbias vdd 0 ib1 ib2 vcmi vcmo vcmc bias
xmib1 ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmib2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=2u ng=2

* clock through its source resistance and pad capacitance, high at 0 so that the run starts in P1
vclk clks 0 pulse({vdd} 0 125n 1n 1n 124n 250n)
rclk clks clk 100
cclk clk 0 0.5p
xclk clk y yb p1 p1b p1d p1db p2 p2b p2d p2db latch dacp dacn ch chb vdd 0 clockgen

* bit from the bench, alternating every clock, moving 2 ns after CLK falls as the latch would
vy ys 0 pulse(0 {vdd} 127n 1n 1n 249n 500n)
vyb ybs 0 pulse({vdd} 0 127n 1n 1n 249n 500n)
ry ys y 1k
ryb ybs yb 1k

* phase line loads of switchcap1, ota1, switchcap2 and ota2, gate charge over a full swing at tt
xclp1 0 p1 cap_cmim w=5.31u l=5.31u
xclp1b 0 p1b cap_cmim w=3.14u l=3.14u
xclp1d 0 p1d cap_cmim w=9.23u l=9.23u
xclp1db 0 p1db cap_cmim w=5.62u l=5.62u
xclp2 0 p2 cap_cmim w=11.71u l=11.71u
xclp2b 0 p2b cap_cmim w=3.14u l=3.14u
xclp2d 0 p2d cap_cmim w=9.1u l=9.1u
xclp2db 0 p2db cap_cmim w=5.42u l=5.42u
xcldacp 0 dacp cap_cmim w=4.25u l=4.25u
xcldacn 0 dacn cap_cmim w=4.25u l=4.25u
xclch 0 ch cap_cmim w=6.62u l=6.62u
xclchb 0 chb cap_cmim w=6.62u l=6.62u

* One path at a time carries +30 mV and then -30 mV differential, changed in P2 with 5 ns edges:
* shunt input in clocks 1 and 2, x1 in clocks 3 and 4, x2 in clocks 5 and 6, nothing in clock 7.
vinp inps 0 pwl(0 0 145n 0 150n 0.015 395n 0.015 400n -0.015 645n -0.015 650n 0)
vinn inns 0 pwl(0 0 145n 0 150n -0.015 395n -0.015 400n 0.015 645n 0.015 650n 0)
vx1p x1ps 0 pwl(0 {vdd/2} 645n {vdd/2} 650n {vdd/2+0.015} 895n {vdd/2+0.015} 900n {vdd/2-0.015} 1145n {vdd/2-0.015} 1150n {vdd/2})
vx1n x1ns 0 pwl(0 {vdd/2} 645n {vdd/2} 650n {vdd/2-0.015} 895n {vdd/2-0.015} 900n {vdd/2+0.015} 1145n {vdd/2+0.015} 1150n {vdd/2})
vx2p x2ps 0 pwl(0 {vdd/2} 1145n {vdd/2} 1150n {vdd/2+0.015} 1395n {vdd/2+0.015} 1400n {vdd/2-0.015} 1645n {vdd/2-0.015} 1650n {vdd/2})
vx2n x2ns 0 pwl(0 {vdd/2} 1145n {vdd/2} 1150n {vdd/2-0.015} 1395n {vdd/2-0.015} 1400n {vdd/2+0.015} 1645n {vdd/2+0.015} 1650n {vdd/2})

* source resistances: the shunt, and the hold-phase outputs of ota1 and ota2
rinp inps inp 100
rinn inns inn 100
rx1p x1ps x1p 500
rx1n x1ns x1n 500
rx2p x2ps x2p 8k
rx2n x2ns x2n 8k
vcal cals 0 0
rcal cals cal 1k

* summer with the comparator as its load
xsum inp inn x1p x1n x2p x2n vcmc cal sump sumn p1 p1b p2 p2b vdd 0 summer
xcmp sump sumn latch yc ycb doutc vdd 0 comparator
cdout doutc 0 25f

* Give the summing nodes a bench-only DC path to VCMC for the operating point, because they float
* in P1. The paths are 1 MH (25 Tohm at 4 MHz) and fed from a copy of VCMC, because 1 GH paths
* tied straight to VCMC stopped the run with a time step too small when the reset switches opened.
bsum sumdc 0 v = v(vcmc)
lsp sumdc sump 1Meg
lsn sumdc sumn 1Meg

* Hold the chopper divider at CH low and the comparator latch at Y low for the operating point.
* Both are bistable in P1, and a .nodeset is lost when the operating point falls back on source stepping.
.ic v(xclk.m1)=0 v(xclk.m2)={vdd} v(yc)=0 v(ycb)={vdd}

.control
save v(vdd) v(p1) v(p2) v(ch) v(sump) v(sumn) v(inp) v(inn) v(x1p) v(x1n) v(x2p) v(x2n)
tran 0.2n 1.87u
rusage time totaltime

* state at the operating point
meas tran vset find v(vdd) at=1n
meas tran p1start find v(p1) at=0
meas tran p2start find v(p2) at=0
meas tran chstart find v(ch) at=0
echo "at 0 ns: P1 $&p1start V, P2 $&p2start V, CH $&chstart V"
if p1start < 0.9*vset
  echo "error: P1 is not high at the operating point"
  quit 1
end
if p2start > 0.1*vset
  echo "error: P2 is not low at the operating point"
  quit 1
end
if (chstart > 0.1*vset) & (chstart < 0.9*vset)
  echo "error: CH is mid-rail at the operating point"
  quit 1
end

* summing node and path inputs late in P1, ahead of the comparator decision
let sum = v(sump) - v(sumn)
let u = v(inp) - v(inn)
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
meas tran sumuplus find sum at=360n
meas tran sumuminus find sum at=610n
meas tran sumx1plus find sum at=860n
meas tran sumx1minus find sum at=1110n
meas tran sumx2plus find sum at=1360n
meas tran sumx2minus find sum at=1610n
meas tran sumzero find sum at=1860n
meas tran uplus find u at=360n
meas tran uminus find u at=610n
meas tran x1plus find x1 at=860n
meas tran x1minus find x1 at=1110n
meas tran x2plus find x2 at=1360n
meas tran x2minus find x2 at=1610n

* weights from the plus and minus steps, which removes the summer offset
let weightu = (sumuplus - sumuminus) / (uplus - uminus)
let weightx1 = (sumx1plus - sumx1minus) / (x1plus - x1minus)
let weightx2 = (sumx2plus - sumx2minus) / (x2plus - x2minus)
let summer_c1_over_b0 = weightx1 / weightu
let summer_c2_over_b0 = weightx2 / weightu
let summer_input_step_mv = 1e3 * (sumuplus - sumuminus) / 2
let summer_input_weight = weightu
let summer_offset_mv = 1e3 * sumzero
print summer_c1_over_b0 summer_c2_over_b0
print summer_input_step_mv summer_input_weight summer_offset_mv
.endc
.end
