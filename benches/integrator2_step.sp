* Second integrator gain and settling
.include ../circuits/integrator2.sp

* supply through the source resistance, with the package decoupling
vdd vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* bias, with the IB1 load that ota1 would present
xbias vdd 0 ib1 ib2 vcmi vcmo vcmc bias
xmib1 ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=2u ng=2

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

* phase line loads of switchcap1 and ota1, gate charge over a full swing at tt
xclp1 0 p1 cap_cmim w=4.88u l=4.88u
xclp1b 0 p1b cap_cmim w=2.94u l=2.94u
xclp1d 0 p1d cap_cmim w=7.49u l=7.49u
xclp1db 0 p1db cap_cmim w=3.09u l=3.09u
xclp2 0 p2 cap_cmim w=11.43u l=11.43u
xclp2b 0 p2b cap_cmim w=2.94u l=2.94u
xclp2d 0 p2d cap_cmim w=6.61u l=6.61u
xcldacp 0 dacp cap_cmim w=4.25u l=4.25u
xcldacn 0 dacn cap_cmim w=4.25u l=4.25u
xclch 0 ch cap_cmim w=6.62u l=6.62u
xclchb 0 chb cap_cmim w=6.62u l=6.62u

* x1 through the hold-phase output resistance of ota1, stepped in P2 of clocks 2 and 5:
* zero for clocks 0 to 2, +30 mV for clocks 3 to 5, -30 mV for clocks 6 to 8
vx1p x1ps 0 pwl(0 {vdd/2} 645n {vdd/2} 650n {vdd/2+0.015} 1395n {vdd/2+0.015} 1400n {vdd/2-0.015})
vx1n x1ns 0 pwl(0 {vdd/2} 645n {vdd/2} 650n {vdd/2-0.015} 1395n {vdd/2-0.015} 1400n {vdd/2+0.015})
rx1p x1ps x1p 500
rx1n x1ns x1n 500

* shunt input to the summer at zero, calibration off
vinp inps 0 0
vinn inns 0 0
rinp inps inp 100
rinn inns inn 100
vcal cals 0 0
rcal cals cal 1k

* second integrator with its next stages as load
xint2 x1p x1n vcmi vcmo ib2 x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db vdd 0 integrator2
xsum inp inn x1p x1n x2p x2n vcmc cal sump sumn p1 p1b p2 p2b vdd 0 summer
xcmp sump sumn latch yc ycb doutc vdd 0 comparator
cdout doutc 0 25f

* Bench-only DC paths for the operating point, 1 MH each, 25 Tohm at 4 MHz.
* The OTA inputs get VCMI less half the output difference, the CMFB node gets the steady state
* of its switched-capacitor loop, and the floating summing nodes get a copy of VCMC.
* Paths of 1 GH stopped the run at ss_cold with a time step too small at its first point.
bdp dp 0 v = v(vcmi) - 0.5*(v(x2p)-v(x2n))
bdn dn 0 v = v(vcmi) + 0.5*(v(x2p)-v(x2n))
ldp dp xint2.xp 1Meg
ldn dn xint2.xn 1Meg
bcm cm 0 v = v(xint2.xota.vbn) + 0.5*(v(x2p)+v(x2n)) - v(vcmo)
lcm cm xint2.xota.cmfb 1Meg
bsum sumdc 0 v = v(vcmc)
lsp sumdc sump 1Meg
lsn sumdc sumn 1Meg

* Hold the chopper divider at CH low and the comparator latch at Y low for the operating point.
* Both are bistable in P1, and a .nodeset is lost when the operating point falls back on source stepping.
.ic v(xclk.m1)=0 v(xclk.m2)={vdd} v(yc)=0 v(ycb)={vdd}

.control
save v(vdd) v(p1) v(p2) v(p2d) v(ch) v(x1p) v(x1n) v(x2p) v(x2n)
tran 0.2n 2.37u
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

* x2 held late in P1 of clocks 3, 4, 6, 7 and 9, x1 as sampled in clocks 4 and 7
let x2 = v(x2p) - v(x2n)
let x1 = v(x1p) - v(x1n)
meas tran held3 find x2 at=860n
meas tran held4 find x2 at=1110n
meas tran held6 find x2 at=1610n
meas tran held7 find x2 at=1860n
meas tran held9 find x2 at=2360n
meas tran x1up find x1 at=1110n
meas tran x1down find x1 at=1860n

* gain from three clocks up and three down, which removes the drift at zero input
let integrator2_gain = ((held6 - held3) - (held9 - held6)) / (3 * (x1up - x1down))
print integrator2_gain

* settling of the first clock up (clock 3) and the first clock down (clock 6)
let vh = vset / 2
meas tran upstart when v(p2d)=vh rise=1 from=875n
meas tran upend when v(p2)=vh fall=1 from=$&upstart
let upband = 0.005 * abs(held4 - held3)
let uperror = abs(x2 - held4) - upband
let uplast = upend - 1n
meas tran upresidue find uperror at=$&uplast
meas tran upexit when uperror=0 fall=last from=$&upstart to=$&uplast
let upsettle = upexit - upstart
if upresidue > 0
  echo "x2 is still outside the band at the end of P2 in clock 3"
  let upsettle = uplast - upstart
end

meas tran downstart when v(p2d)=vh rise=1 from=1625n
meas tran downend when v(p2)=vh fall=1 from=$&downstart
let downband = 0.005 * abs(held7 - held6)
let downerror = abs(x2 - held7) - downband
let downlast = downend - 1n
meas tran downresidue find downerror at=$&downlast
meas tran downexit when downerror=0 fall=last from=$&downstart to=$&downlast
let downsettle = downexit - downstart
if downresidue > 0
  echo "x2 is still outside the band at the end of P2 in clock 6"
  let downsettle = downlast - downstart
end

let integrator2_step_up_mv = 1e3 * (held4 - held3)
let integrator2_step_down_mv = 1e3 * (held7 - held6)
let integrator2_settle_up_ns = 1e9 * upsettle
let integrator2_settle_down_ns = 1e9 * downsettle
let integrator2_settle_ns = integrator2_settle_up_ns
if integrator2_settle_down_ns > integrator2_settle_up_ns
  let integrator2_settle_ns = integrator2_settle_down_ns
end
print integrator2_step_up_mv integrator2_step_down_mv
print integrator2_settle_up_ns integrator2_settle_down_ns
print integrator2_settle_ns
.endc
.end
