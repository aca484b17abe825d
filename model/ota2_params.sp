* Second OTA gain, bandwidth and noise for the model, integrating phase
.include ../circuits/bias.sp
.include ../circuits/ota2.sp

* supply
vsup vdd 0 {vdd}

* static phases through the driver resistance, P2 high
vhi hisrc 0 {vdd}
vlo losrc 0 0
rhi hisrc hi 100 noisy=0
rlo losrc lo 100 noisy=0

* bias and the IB1 load that ota1 presents
xbias vdd 0 ib1 ib2 vcmi vcmo vcmc bias
xmib1 ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=2u ng=2

* OTA with the test input in series with its INP pin
vin xp inp dc 0 ac 1
xota inp xn outp outn ib2 vcmo lo hi hi lo vdd 0 ota2

* integrating-phase network: C_S2 to its P2 short at VCMO, C_I2 across, the summer's C_X2 as load
xcsp1 xp bsp cap_cmim w=9.08u l=9.08u
xcsp2 xp bsp cap_cmim w=9.08u l=9.08u
xcsp3 xp bsp cap_cmim w=9.08u l=9.08u
xcsp4 xp bsp cap_cmim w=9.08u l=9.08u
xcsn1 xn bsn cap_cmim w=9.08u l=9.08u
xcsn2 xn bsn cap_cmim w=9.08u l=9.08u
xcsn3 xn bsn cap_cmim w=9.08u l=9.08u
xcsn4 xn bsn cap_cmim w=9.08u l=9.08u
rsp bsp vcmo 2k noisy=0
rsn bsn vcmo 2k noisy=0
xcip1 xp outn cap_cmim w=9.08u l=9.08u
xcip2 xp outn cap_cmim w=9.08u l=9.08u
xcip3 xp outn cap_cmim w=9.08u l=9.08u
xcip4 xp outn cap_cmim w=9.08u l=9.08u
xcin1 xn outp cap_cmim w=9.08u l=9.08u
xcin2 xn outp cap_cmim w=9.08u l=9.08u
xcin3 xn outp cap_cmim w=9.08u l=9.08u
xcin4 xn outp cap_cmim w=9.08u l=9.08u
xcxp xp 0 cparasitic c=15f
xcxn xn 0 cparasitic c=15f
xclp outp 0 cparasitic c=280f
xcln outn 0 cparasitic c=280f

* bench-only DC paths through 1 GH
bdp dp 0 v = v(vcmi) - 0.5*(v(outp)-v(outn))
bdn dn 0 v = v(vcmi) + 0.5*(v(outp)-v(outn))
lp dp xp 1G
ln dn xn 1G
bcm cm 0 v = v(xota.vbn) + 0.5*(v(outp)+v(outn)) - v(vcmo)
lcm cm xota.cmfb 1G

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={0.22*vdd} v(xn)={0.22*vdd} v(inp)={0.22*vdd}

.control
set noaskquit
set num_threads=1

* operating point and its common-mode check
* The check only guards the operating region: with mismatch the switched-capacitor CMFB settles
* up to about 12 mV off VCMO, and the output common-mode rows are those of the loop benches.
op
let out_cm_error_mv = 1e3*(0.5*(v(outp)+v(outn)) - v(vcmo))
print out_cm_error_mv
if abs(out_cm_error_mv) gt 50
  echo "ota2_params: output common mode is off VCMO, no figures"
  quit 1
end

* own DC gain at the pins and closed-loop bandwidth
ac dec 20 1 1G
let own = db(abs(v(outp,outn)/(v(inp)-v(xn))))
meas ac own_gain_db find own at=1
let closed = abs(v(outp,outn)/v(xp,inp))
meas ac closed_dc find closed at=1k
let closed_3db = closed_dc/sqrt(2)
meas ac bandwidth_hz when closed=closed_3db fall=1

* spot noise, input-referred
noise v(outp,outn) vin lin 1 1k 1k
let spot_1k_nv = 1e9*inoise_spectrum
print spot_1k_nv
noise v(outp,outn) vin lin 1 1Meg 1Meg
let spot_1meg_nv = 1e9*inoise_spectrum
print spot_1meg_nv
rusage time
.endc
.end
