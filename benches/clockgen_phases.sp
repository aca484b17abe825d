clock generator phases, delays and current
.include ../circuits/clockgen.sp
.include ../circuits/comparator.sp

.param vcm={0.7*vdd}

* Supplies, ramped from zero so that no operating point is needed
vsup vdd 0 pwl(0 0 20n {vdd})
vsupc vddc 0 pwl(0 0 20n {vdd})

* 4 MHz clock, rising at 10 ns and falling at 135 ns of every clock
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 124n 250n)
rclk clksrc clk 500

xdut clk y yb p1 p1b p1d p1db p2 p2b p2d p2db latch dacp dacn ch chb vddc 0 clockgen

* Comparator for Y and YB, its input flipping sign every clock
vinp inpsrc 0 pulse({vcm-5m} {vcm+5m} 12n 1n 1n 249n 500n)
vinn innsrc 0 pulse({vcm+5m} {vcm-5m} 12n 1n 1n 249n 500n)
rinp inpsrc sump 1k
rinn innsrc sumn 1k
xcmp sump sumn latch y yb dout vdd 0 comparator
cdout dout 0 25f

* Phase line loads: gate charge over a full swing of every switch in switchcap1, switchcap2, ota1,
* ota2 and the summer at tt, bottom plates on the driven lines. LATCH drives only the comparator above.
xclp1 0 p1 cap_cmim w=7.06u l=7.06u
xcbpp1 p1 0 cparasitic c=0.39f
xclp1b 0 p1b cap_cmim w=4.99u l=4.99u
xcbpp1b p1b 0 cparasitic c=0.19f
xclp1d 0 p1d cap_cmim w=9.23u l=9.23u
xcbpp1d p1d 0 cparasitic c=0.66f
xclp1db 0 p1db cap_cmim w=5.62u l=5.62u
xcbpp1db p1db 0 cparasitic c=0.25f
xclp2 0 p2 cap_cmim w=12u l=12u
xcbpp2 p2 0 cparasitic c=1.12f
xclp2b 0 p2b cap_cmim w=3.99u l=3.99u
xcbpp2b p2b 0 cparasitic c=0.12f
xclp2d 0 p2d cap_cmim w=9.1u l=9.1u
xcbpp2d p2d 0 cparasitic c=0.65f
xclp2db 0 p2db cap_cmim w=5.42u l=5.42u
xcbpp2db p2db 0 cparasitic c=0.23f
xcldacp 0 dacp cap_cmim w=4.25u l=4.25u
xcbpdacp dacp 0 cparasitic c=0.14f
xcldacn 0 dacn cap_cmim w=4.25u l=4.25u
xcbpdacn dacn 0 cparasitic c=0.14f
xclch 0 ch cap_cmim w=6.62u l=6.62u
xcbpch ch 0 cparasitic c=0.34f
xclchb 0 chb cap_cmim w=6.62u l=6.62u
xcbpchb chb 0 cparasitic c=0.34f

.control
save v(vdd) v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(latch) v(dacp) v(dacn) v(ch) v(chb) v(y) v(yb) i(vsupc)
tran 0.02n 2.26u 0 0.1n uic

meas tran vset find v(vdd) at=100n
let vh = vset / 2
let vlo = vset * 0.1
let vhi = vset * 0.9
let gapmin = 1
let delaymin = 1
let delaymax = 0
let dacmin = 1
let ymin = 1

* Measure clocks 2 to 7
* Count the complements in each gap too, because the PMOS half of a gate switches on the B edge.
let k = 2
while k < 8
  let tfall = k * 250n + 130n
  let trise = k * 250n + 255n

  * CLK falling: phase 1 ends, phase 2 starts
  meas tran a1 when v(p1)=vh fall=1 from=$&tfall
  meas tran a2 when v(p1b)=vh rise=1 from=$&tfall
  meas tran a3 when v(p1d)=vh fall=1 from=$&tfall
  meas tran a4 when v(p1db)=vh rise=1 from=$&tfall
  meas tran b1 when v(p2)=vh rise=1 from=$&tfall
  meas tran b2 when v(p2b)=vh fall=1 from=$&tfall
  meas tran b3 when v(p2d)=vh rise=1 from=$&tfall
  meas tran lr when v(latch)=vh rise=1 from=$&tfall
  meas tran yt when v(y)=vh cross=1 from=$&tfall
  let off = a1
  if a2 > off
    let off = a2
  end
  if a3 > off
    let off = a3
  end
  if a4 > off
    let off = a4
  end
  let on = b1
  if b2 < on
    let on = b2
  end
  if on - off < gapmin
    let gapmin = on - off
  end
  if a3 - a1 < delaymin
    let delaymin = a3 - a1
  end
  if a3 - a1 > delaymax
    let delaymax = a3 - a1
  end
  if b3 - lr < dacmin
    let dacmin = b3 - lr
  end
  if b3 - yt < ymin
    let ymin = b3 - yt
  end

  * CLK rising: phase 2 ends, phase 1 starts
  meas tran c1 when v(p2)=vh fall=1 from=$&trise
  meas tran c2 when v(p2b)=vh rise=1 from=$&trise
  meas tran c3 when v(p2d)=vh fall=1 from=$&trise
  meas tran c4 when v(p2db)=vh rise=1 from=$&trise
  meas tran d1 when v(p1)=vh rise=1 from=$&trise
  meas tran d2 when v(p1b)=vh fall=1 from=$&trise
  let off = c1
  if c2 > off
    let off = c2
  end
  if c3 > off
    let off = c3
  end
  if c4 > off
    let off = c4
  end
  let on = d1
  if d2 < on
    let on = d2
  end
  if on - off < gapmin
    let gapmin = on - off
  end
  if c3 - c1 < delaymin
    let delaymin = c3 - c1
  end
  if c3 - c1 > delaymax
    let delaymax = c3 - c1
  end
  let k = k + 1
end

* Edges, 10% to 90%, in the last clocks
let edgemax = 0
foreach line p1 p1b p1d p1db p2 p2b p2d p2db dacp dacn ch chb latch
  meas tran er trig v($line) val=$&vlo rise=1 from=1.5u targ v($line) val=$&vhi rise=1 from=1.5u
  meas tran ef trig v($line) val=$&vhi fall=1 from=1.5u targ v($line) val=$&vlo fall=1 from=1.5u
  if er > edgemax
    let edgemax = er
  end
  if ef > edgemax
    let edgemax = ef
  end
end

* Chopper period and supply current
meas tran ch1 when v(ch)=vh rise=1 from=500n
meas tran ch2 when v(ch)=vh rise=3 from=500n
meas tran iavg avg i(vsupc) from=510n to=2.01u

let non_overlap_ns = gapmin * 1e9
let delay_ns = delaymin * 1e9
let delay_max_ns = delaymax * 1e9
let dac_margin_ns = dacmin * 1e9
let y_margin_ns = ymin * 1e9
let edge_ns = edgemax * 1e9
let ch_period_ns = (ch2 - ch1) / 2 * 1e9
let clock_current_ua = -iavg * 1e6
echo "non_overlap_ns = $&non_overlap_ns"
echo "delay_ns = $&delay_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "dac_margin_ns = $&dac_margin_ns"
echo "y_margin_ns = $&y_margin_ns"
echo "edge_ns = $&edge_ns"
echo "ch_period_ns = $&ch_period_ns"
echo "clock_current_ua = $&clock_current_ua"
rusage time
.endc
.end
