* Output swing of both OTAs, DC sweep of the differential input
.include ../circuits/bias.sp
.include ../circuits/ota1.sp
.include ../circuits/ota2.sp

* supply
vsup vdd 0 {vdd}

* static integrating phase (P2 high) through the driver resistance
vhi hisrc 0 {vdd}
vlo losrc 0 0
rhi hisrc hi 100
rlo losrc lo 100

* Copies: ota1 with CH high (suffix h), ota1 with CH low (l), ota2 (s).
* Give every OTA its own bias block, loaded by the other OTA's reference diode, because two
* diodes on one pin would split its current. The next stages are capacitors behind switches,
* so they load nothing at DC and are left out.
xbiash vdd 0 ib1h ib2h vcmih vcmoh vcmch bias
xbiasl vdd 0 ib1l ib2l vcmil vcmol vcmcl bias
xbiass vdd 0 ib1s ib2s vcmis vcmos vcmcs bias
xmib2h ib2h ib2h vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmib2l ib2l ib2l vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmib1s ib1s ib1s vdd vdd sg13_lv_pmos w=10u l=2u ng=2

* inputs at VCMI plus and minus half the swept difference
vinh dh 0 0
binph inph 0 v = v(vcmih) + 0.5*v(dh)
binnh innh 0 v = v(vcmih) - 0.5*v(dh)
vinl dl 0 0
binpl inpl 0 v = v(vcmil) + 0.5*v(dl)
binnl innl 0 v = v(vcmil) - 0.5*v(dl)
vins ds 0 0
binps inps 0 v = v(vcmis) + 0.5*v(ds)
binns inns 0 v = v(vcmis) - 0.5*v(ds)

* OTAs under test
xotah inph innh outph outnh ib1h vcmoh hi lo lo hi hi lo vdd 0 ota1
xotal inpl innl outpl outnl ib1l vcmol lo hi lo hi hi lo vdd 0 ota1
xotas inps inns outps outns ib2s vcmos lo hi hi lo vdd 0 ota2

* Bench-only CMFB servo through 1 GH: each CMFB node gets the steady state of its
* switched-capacitor loop, cmfb - vbn = output common mode - VCMO.
bsrvh srvh 0 v = v(xotah.vbn) + 0.5*(v(outph)+v(outnh)) - v(vcmoh)
lsrvh srvh xotah.cmfb 1G
bsrvl srvl 0 v = v(xotal.vbn) + 0.5*(v(outpl)+v(outnl)) - v(vcmol)
lsrvl srvl xotal.cmfb 1G
bsrvs srvs 0 v = v(xotas.vbn) + 0.5*(v(outps)+v(outns)) - v(vcmos)
lsrvs srvs xotas.cmfb 1G

* Shunt every node with 1 Tohm, as in ota1_loop, for the operating point of mismatch samples.
.options rshunt=1e12

* starting point for the first sweep point
.nodeset v(xotah.cmfb)={0.34+0.3*(1.2-vdd)} v(xotah.vbn)={0.34+0.3*(1.2-vdd)} v(xotah.vcn1)=0.52 v(xotah.vcn2)=0.68 v(xotah.vcp)={vdd-0.78} v(ib1h)={vdd-0.5}
.nodeset v(xotal.cmfb)={0.34+0.3*(1.2-vdd)} v(xotal.vbn)={0.34+0.3*(1.2-vdd)} v(xotal.vcn1)=0.52 v(xotal.vcn2)=0.68 v(xotal.vcp)={vdd-0.78} v(ib1l)={vdd-0.5}

.control
set noaskquit

* Sweep each copy to saturation coarsely, then finely over its linear range, and read the
* differential output where d(vout)/d(vin) falls to half its peak on either side.
* Coarse limits: ota1 gains about 80 dB, ota2 about 56 dB.
foreach copy 1 2 3
  if $copy = 1
    set tag = h
  end
  if $copy = 2
    set tag = l
  end
  if $copy = 3
    set tag = s
    set lo = -20m
    set hi = 20m
    set step = 100u
  else
    set lo = -2m
    set hi = 2m
    set step = 10u
  end

  * coarse sweep, which must saturate at both ends
  dc vin$tag $lo $hi $step
  let step = $step
  let od = v(outp$tag) - v(outn$tag)
  let gain = abs(deriv(od))
  let last = length(od) - 1
  let tenth = vecmax(gain)/10
  if (gain[0] > tenth) | (gain[last] > tenth)
    echo "error: ota_swing copy $tag: the output still moves at an end of the $lo to $hi sweep, so the half-gain points lie outside it"
    quit 1
  end

  * fine range: 3 % to 97 % of the coarse output span, one coarse step wider
  let odfirst = od[0]
  let odlast = od[last]
  let levelfirst = odfirst + 0.03*(odlast - odfirst)
  let levellast = odfirst + 0.97*(odlast - odfirst)
  meas dc xfirst when od=$&levelfirst cross=1
  meas dc xlast when od=$&levellast cross=last
  let finelo = xfirst - step
  let finehi = xlast + step
  let finestep = (finehi - finelo)/1000

  * fine sweep, incremental gain and its peak
  dc vin$tag $&finelo $&finehi $&finestep
  let od = v(outp$tag) - v(outn$tag)
  let gain = abs(deriv(od))
  let last = length(od) - 1
  let half = vecmax(gain)/2
  let peak_gain_db = db(vecmax(gain))
  if (gain[0] >= half) | (gain[last] >= half)
    echo "error: ota_swing copy $tag: the gain stays above half its peak at an end of the fine sweep"
    quit 1
  end
  meas dc xpeak max_at gain

  * half-gain points below and above the peak
  meas dc xbelow when gain=$&half cross=last to=$&xpeak
  meas dc odbelow find od at=$&xbelow
  meas dc xabove when gain=$&half cross=1 from=$&xpeak
  meas dc odabove find od at=$&xabove

  * sides by the sign of the output
  let side_pos = 1e3*odabove
  let side_neg = -1e3*odbelow
  if odabove < odbelow
    let side_pos = 1e3*odbelow
    let side_neg = -1e3*odabove
  end
  if (side_pos <= 0) | (side_neg <= 0)
    echo "error: ota_swing copy $tag: both half-gain points lie on one side of zero output"
    quit 1
  end
  let side_min = side_pos
  if side_neg < side_pos
    let side_min = side_neg
  end

  * figures of this copy
  if $copy = 1
    let ota1_ch_high_swing_pos_mv = side_pos
    let ota1_ch_high_swing_neg_mv = side_neg
    let ota1_ch_high_peak_gain_db = peak_gain_db
    print ota1_ch_high_swing_pos_mv ota1_ch_high_swing_neg_mv ota1_ch_high_peak_gain_db
    set swing_high = "$&side_min"
  end
  if $copy = 2
    let ota1_ch_low_swing_pos_mv = side_pos
    let ota1_ch_low_swing_neg_mv = side_neg
    let ota1_ch_low_peak_gain_db = peak_gain_db
    print ota1_ch_low_swing_pos_mv ota1_ch_low_swing_neg_mv ota1_ch_low_peak_gain_db
    set swing_low = "$&side_min"
  end
  if $copy = 3
    let ota2_swing_pos_mv = side_pos
    let ota2_swing_neg_mv = side_neg
    let ota2_peak_gain_db = peak_gain_db
    print ota2_swing_pos_mv ota2_swing_neg_mv ota2_peak_gain_db
    let ota2_swing_mv = side_min
  end
end

* ota1: smaller side of the worse chopper state
let ota1_swing_mv = $swing_high
if $swing_low < $swing_high
  let ota1_swing_mv = $swing_low
end
print ota1_swing_mv
print ota2_swing_mv
rusage time
.endc
.end
