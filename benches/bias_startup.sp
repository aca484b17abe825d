bias start-up from fast and slow supply ramps
.include ../circuits/bias.sp

* Fast ramp, 1 us
vsupf rampf 0 pwl(0 0 1u {vdd})
rsupf rampf vddf 10
xbiasf vddf 0 ib1f ib2f vcmif vcmof vcmcf bias
vib1f loadib1f ib1f 0
xmld1f loadib1f loadib1f vddf vddf sg13_lv_pmos w=4u l=1u ng=1
vib2f loadib2f ib2f 0
xmld2f loadib2f loadib2f vddf vddf sg13_lv_pmos w=1u l=1u ng=1

* Slow ramp, 100 us
vsups ramps 0 pwl(0 0 100u {vdd})
rsups ramps vdds 10
xbiass vdds 0 ib1s ib2s vcmis vcmos vcmcs bias
vib1s loadib1s ib1s 0
xmld1s loadib1s loadib1s vdds vdds sg13_lv_pmos w=4u l=1u ng=1
vib2s loadib2s ib2s 0
xmld2s loadib2s loadib2s vdds vdds sg13_lv_pmos w=1u l=1u ng=1

.control
save v(rampf) v(vddf) v(vdds) i(vib1f) i(vib2f) i(vib1s) i(vib2s) v(vcmif) v(vcmof) v(vcmcf) v(vcmis) v(vcmos) v(vcmcs) v(xbiasf.sense) v(xbiass.sense) i(vsupf) i(vsups)
tran 20n 130u 0 50n uic

meas tran vset find v(rampf) at=129u
let vth = vset - 1m
if vth > 1.08
  let vth = 1.08
end
let tend = time[length(time) - 1]

* Judge each ramp against its own final current
foreach ramp f s
  let ib1 = i(vib1$ramp)
  let ib2 = i(vib2$ramp)
  meas tran ib1end find ib1 at=129u
  meas tran ib2end find ib2 at=129u
  meas tran vcmiend find v(vcmi$ramp) at=129u
  meas tran vcmoend find v(vcmo$ramp) at=129u
  meas tran vcmcend find v(vcmc$ramp) at=129u
  meas tran supend find i(vsup$ramp) at=129u
  echo "ramp $ramp"
  meas tran tsupply when v(vdd$ramp)=vth cross=1
  if ib1end > 2.5e-6
    let err = abs(ib1 / ib1end - 1)
    meas tran tlast when err=0.02 cross=last
    let start = (tlast - tsupply) * 1e6
    if start < 0
      let start = 0
    end
    echo "start_us = $&start"
  else
    * A core that never starts is given the whole run after the threshold, which fails the row.
    let start = (tend - tsupply) * 1e6
    echo "core did not start, so start_us is the run after the supply crossed $&vth V"
    echo "start_us = $&start"
  end
  let ib1_ua = ib1end * 1e6
  let ib2_ua = ib2end * 1e6
  let bias_current_ua = -supend * 1e6 - ib1_ua - ib2_ua
  echo "ib1_ua = $&ib1_ua"
  echo "ib2_ua = $&ib2_ua"
  echo "bias_current_ua = $&bias_current_ua"
  echo "vcmi = $&vcmiend"
  echo "vcmo = $&vcmoend"
  echo "vcmc = $&vcmcend"
end
rusage time
.endc
.end
