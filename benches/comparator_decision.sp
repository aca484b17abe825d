comparator decision time and sign at +-1 mV
.include ../circuits/comparator.sp

.param vcm={0.7*vdd}

* Supplies
vsup vdd 0 {vdd}
vsupc vddc 0 {vdd}

* Comparator clock, falls at 0 and rises at 130 ns of every 250 ns clock
vlatch latchsrc 0 pulse(0 {vdd} 130n 0.7n 0.7n 119.3n 250n)
rlatch latchsrc latch 100

* Input sources, +1 mV on even clocks and -1 mV on odd ones
vinp inpsrc 0 pulse({vcm-0.5m} {vcm+0.5m} 1n 1n 1n 249n 500n)
vinn innsrc 0 pulse({vcm+0.5m} {vcm-0.5m} 1n 1n 1n 249n 500n)
rinp inpsrc inpsw 1k
rinn innsrc innsw 1k

* Sampling switches, open 5 ns before LATCH rises so the inputs float like the summer nodes
vsw sw 0 pulse(0 {vdd} 5n 0.7n 0.7n 119.3n 250n)
vswb swb 0 pulse({vdd} 0 5n 0.7n 0.7n 119.3n 250n)
xswpn inpsw sw sump 0 sg13_lv_nmos w=1u l=0.13u ng=1
xswpp inpsw swb sump vdd sg13_lv_pmos w=2u l=0.13u ng=1
xswnn innsw sw sumn 0 sg13_lv_nmos w=1u l=0.13u ng=1
xswnp innsw swb sumn vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Summing capacitance, 1 pF a side
xcsp sump 0 cap_cmim w=25.8u l=25.8u
xcbpsp 0 0 cparasitic c=5.2f
xcsn sumn 0 cap_cmim w=25.8u l=25.8u
xcbpsn 0 0 cparasitic c=5.2f

* Device under test and its DOUT load
xdut sump sumn latch y yb dout vddc 0 comparator
cdout dout 0 25f

.control
save v(vdd) v(latch) v(y) v(yb) v(sump) v(sumn) i(vsupc)
tran 0.05n 2.5u 0 0.2n

meas tran vset find v(vdd) at=1n
let vh = vset / 2
let worst = 0
let errors = 0
let kickdiff = 0
let kickcm = 0

* Check each decision after the first
let k = 1
while k < 10
  let target = k * 250n + 120n
  meas tran tl when v(latch)=vh rise=1 from=$&target
  meas tran ty when v(y)=vh cross=1 from=$&tl
  meas tran tyb when v(yb)=vh cross=1 from=$&tl
  let tdec = ty
  if tyb > ty
    let tdec = tyb
  end
  let tdec = tdec - tl
  if tdec > worst
    let worst = tdec
  end

  let tcheck = tl + 50n
  meas tran ycheck find v(y) at=$&tcheck
  let positive = (floor(k / 2) * 2 = k)
  if positive
    if ycheck < vh
      let errors = errors + 1
    end
  else
    if ycheck > vh
      let errors = errors + 1
    end
  end

  let tbefore = tl - 1n
  meas tran pb find v(sump) at=$&tbefore
  meas tran nb find v(sumn) at=$&tbefore
  meas tran pa find v(sump) at=$&tcheck
  meas tran na find v(sumn) at=$&tcheck
  let dd = abs((pa - na) - (pb - nb))
  let dc = abs((pa + na - pb - nb) / 2)
  if dd > kickdiff
    let kickdiff = dd
  end
  if dc > kickcm
    let kickcm = dc
  end
  let k = k + 1
end

meas tran iavg avg i(vsupc) from=500n to=2.5u
let decision_ns = worst * 1e9
let sign_errors = errors
let kickback_diff_mv = kickdiff * 1e3
let kickback_cm_mv = kickcm * 1e3
let comparator_current_ua = -iavg * 1e6
echo "decision_ns = $&decision_ns"
echo "sign_errors = $&sign_errors"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "comparator_current_ua = $&comparator_current_ua"
rusage time
.endc
.end
