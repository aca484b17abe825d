* First OTA gain, bandwidth and noise for the model, integrating phase, chopper held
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

* OTA with the test input in series with its INP pin
vin xp inp dc 0 ac 1
xota inp xn outp outn ib1 vcmo hi lo lo hi hi lo vdd 0 ota1

* integrating-phase network as in ota1_loop, bench resistors noiseless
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

* bench-only DC paths through 1 GH
bdp dp 0 v = v(vcmi) - 0.5*(v(outp)-v(outn))
bdn dn 0 v = v(vcmi) + 0.5*(v(outp)-v(outn))
lp dp xp 1G
ln dn xn 1G
bcm cm 0 v = v(xota.vbn) + 0.5*(v(outp)+v(outn)) - v(vcmo)
lcm cm xota.cmfb 1G

* one C_S1 unit at the corner, for kT/C
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=20.95u l=20.95u

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={0.22*vdd} v(xn)={0.22*vdd} v(inp)={0.22*vdd}
.nodeset v(xota.cmfb)={0.34+0.3*(1.2-vdd)} v(xota.vbn)={0.34+0.3*(1.2-vdd)} v(ib1)={vdd-0.5}

.control
set noaskquit
set num_threads=1

* operating point and its common-mode check
* The check only guards the operating region: with mismatch the switched-capacitor CMFB settles
* up to about 12 mV off VCMO, and the output common-mode rows are those of the loop benches.
op
let out_cm_error_mv = 1e3*(0.5*(v(outp)+v(outn)) - v(vcmo))
let input_offset_uv = 1e6*(v(inp) - v(xn))
print out_cm_error_mv input_offset_uv
if abs(out_cm_error_mv) gt 50
  echo "ota1_params: output common mode is off VCMO, no figures"
  quit 1
end

* own DC gain at the pins, closed-loop bandwidth, unit capacitance
ac dec 20 1 1G
let own = db(abs(v(outp,outn)/(v(inp)-v(xn))))
meas ac own_gain_db find own at=1
let closed = abs(v(outp,outn)/v(xp,inp))
meas ac closed_dc find closed at=1k
let closed_3db = closed_dc/sqrt(2)
meas ac bandwidth_hz when closed=closed_3db fall=1
let cunit = abs(i(vunit))/(2*pi*frequency)
meas ac unit_cap_f find cunit at=1Meg

* spot noise, with each device's share
noise v(outp,outn) vin lin 1 1k 1k 1
print all > noise_1k.txt
noise v(outp,outn) vin lin 1 1Meg 1Meg 1
print all > noise_1meg.txt
rusage time
.endc
.end
