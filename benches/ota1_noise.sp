* First OTA input noise, integrating phase, chopper held (unchopped estimate)
.include ../circuits/bias.sp
.include ../circuits/ota1.sp

* supply
vsup vdd 0 {vdd}

* static phases and chopper through the driver resistance, P2 high, CH high
vhi hisrc 0 {vdd}
vlo losrc 0 0
rhi hisrc hi 100 noisy=0
rlo losrc lo 100 noisy=0

* bias and the IB2 load that ota2 presents
xbias vdd 0 ib1 ib2 vcmi vcmo vcmc bias
xmib2 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=2u ng=2

* OTA with the noise input in series with its INP pin
vin xp inp dc 0 ac 1
xota inp xn outp outn ib1 vcmo hi lo lo hi hi lo vdd 0 ota1

* Integrating-phase network, bench resistors noiseless so that only the OTA and its bias count
xcsp xp bsp cap_cmim w=93.75u l=93.75u
xcsn xn bsn cap_cmim w=93.75u l=93.75u
xcbpsp bsp 0 cparasitic c=68.6f
xcbpsn bsn 0 cparasitic c=68.6f
rsp bsp 0 50 noisy=0
rsn bsn 0 50 noisy=0
xcdp xp bdp cap_cmim w=29.6u l=29.6u
xcdn xn bdn cap_cmim w=29.6u l=29.6u
xcbpdp bdp 0 cparasitic c=6.8f
xcbpdn bdn 0 cparasitic c=6.8f
rdp bdp 0 200 noisy=0
rdn bdn 0 200 noisy=0
xcip xp outn cap_cmim w=93.75u l=93.75u
xcin xn outp cap_cmim w=93.75u l=93.75u
xcbpip outn 0 cparasitic c=68.6f
xcbpin outp 0 cparasitic c=68.6f
xcwxp xp 0 cparasitic c=50f
xcwxn xn 0 cparasitic c=50f
xcwop outp 0 cparasitic c=300f
xcwon outn 0 cparasitic c=300f

* Bench-only DC paths through 1 GH, as in ota1_loop
bdp dp 0 v = v(vcmi) - 0.5*(v(outp)-v(outn))
bdn dn 0 v = v(vcmi) + 0.5*(v(outp)-v(outn))
lp dp xp 1G
ln dn xn 1G
bcm cm 0 v = v(xota.vbn) + 0.5*(v(outp)+v(outn)) - v(vcmo)
lcm cm xota.cmfb 1G

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={0.22*vdd} v(xn)={0.22*vdd} v(inp)={0.22*vdd}
.nodeset v(xota.cmfb)={0.34+0.3*(1.2-vdd)} v(xota.fa)={0.17*vdd} v(xota.fb)={0.17*vdd} v(xota.ma)={0.3*vdd} v(xota.mb)={0.3*vdd}
.nodeset v(xota.ps)={0.22*vdd+0.4} v(xota.da)={vdd-0.25} v(xota.db)={vdd-0.25} v(xota.qa)={vdd-0.26} v(xota.qb)={vdd-0.26}
.nodeset v(xota.vbn)={0.34+0.3*(1.2-vdd)} v(xota.vcn1)=0.52 v(xota.vcn2)=0.68 v(xota.vcp)={vdd-0.78} v(ib1)={vdd-0.5}

.control
set noaskquit

* operating point and its common-mode check
op
let out_cm_error_mv = 1e3*(0.5*(v(outp)+v(outn)) - v(vcmo))
print out_cm_error_mv
set cmok = 0
if abs(out_cm_error_mv) lt 10
  set cmok = 1
end

if $cmok = 1
  * spot densities, differential and input-referred
  noise v(outp,outn) vin lin 1 1k 1k
  let noise_1khz_nv = 1e9*inoise_spectrum
  print noise_1khz_nv
  noise v(outp,outn) vin lin 1 1Meg 1Meg
  let noise_white_nv = 1e9*inoise_spectrum
  print noise_white_nv

  * in-band rms, 150 Hz to 5 kHz
  noise v(outp,outn) vin dec 50 150 5k
  let noise_inband_uv = 1e6*inoise_total
  print noise_inband_uv
end
rusage time
.endc
.end
