* Operating point of a reset integrator
* Bench-only DC paths for the nodes that only capacitors reach, closed for the operating point and
* opened 1 ns into the transient: the virtual grounds get VCMI less half the output difference, and
* the CMFB node gets the steady state of its switched-capacitor loop, cmfb - vbn = output common
* mode - VCMO. Opening them keeps the op's gate leakage from flowing on as a fixed bench current.
.subckt opstart XP XN OUTP OUTN VCMI VCMO CMFB VBN
bdp dp 0 v = v(VCMI) - 0.5*(v(OUTP)-v(OUTN))
bdn dn 0 v = v(VCMI) + 0.5*(v(OUTP)-v(OUTN))
bcm cm 0 v = v(VBN) + 0.5*(v(OUTP)+v(OUTN)) - v(VCMO)
vrelease closed 0 pwl(0 1 1n 1 2n 0)
sp dp XP closed 0 opstartswitch
sn dn XN closed 0 opstartswitch
scm cm CMFB closed 0 opstartswitch
.model opstartswitch sw vt=0.5 vh=0.1 ron=1k roff=1e16
.ends opstart
