* Second OTA loop gains
.include ../circuits/bias.sp
.include ../circuits/ota2.sp
.include ../circuits/summer.sp
.include ../circuits/comparator.sp

* supply
vsup vdd 0 {vdd}

* static phases through the driver resistance
vhi hisrc 0 {vdd}
vlo losrc 0 0
rhi hisrc hi 100
rlo losrc lo 100

* Hold-phase load: the summer with P1 high, its C_X2 plates behind their transmission gates
* Its phases have their own driver resistors, so the load adds nothing to the shared phase nets.
.subckt sumload X2P X2N VCMO VCMC HISRC LOSRC VDD
rhi HISRC hi 100
rlo LOSRC lo 100

* x1 held by ota1 through 1 GH, shunt inputs at 0 V
xsum inp inn x1p x1n X2P X2N VCMC lo sump sumn hi lo lo hi VDD 0 summer
lx1p x1p VCMO 1G
lx1n x1n VCMO 1G
rinp inp 0 100
rinn inn 0 100

* comparator precharged, top nodes held near their reset level through 1 GH
xcmp sump sumn lo y yb dout VDD 0 comparator
lsump sump VCMC 1G
lsumn sumn VCMC 1G
.ends sumload

* bias blocks and the IB1 load that ota1 would present
* Give every OTA its own bias block, because two diodes on one IB2 pin would split its current.
* Suffixes: i integrating phase, h hold phase, ci and ch common-mode loop in those phases.
xbiasi vdd 0 ib1i ib2i vcmii vcmoi vcmci bias
xbiash vdd 0 ib1h ib2h vcmih vcmoh vcmch bias
xbiasci vdd 0 ib1ci ib2ci vcmici vcmoci vcmcci bias
xbiascib vdd 0 ib1cib ib2cib vcmicib vcmocib vcmccib bias
xbiasch vdd 0 ib1ch ib2ch vcmich vcmoch vcmcch bias
xbiaschb vdd 0 ib1chb ib2chb vcmichb vcmochb vcmcchb bias
xmib1i ib1i ib1i vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmib1h ib1h ib1h vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmib1ci ib1ci ib1ci vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmib1cib ib1cib ib1cib vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmib1ch ib1ch ib1ch vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmib1chb ib1chb ib1chb vdd vdd sg13_lv_pmos w=10u l=2u ng=2

* CMFB operating points
* Hold each CMFB node, through 1 GH, at the steady state of the switched-capacitor loop
* (cmfb - vocm = vbn - VCMO), which is where the clocked circuit settles.
bsrvi srvi 0 v = v(xotai.vbn) + 0.5*(v(outpi)+v(outni)) - v(vcmoi)
lsrvi srvi xotai.cmfb 1G
bsrvh srvh 0 v = v(xotah.vbn) + 0.5*(v(outph)+v(outnh)) - v(vcmoh)
lsrvh srvh xotah.cmfb 1G
bsrvci srvci 0 v = v(xotaci.vbn) + 0.5*(v(outpci)+v(outnci)) - v(vcmoci)
lsrvci srvci xotaci.cmfb 1G
bsrvcib srvcib 0 v = v(xotacib.vbn) + 0.5*(v(outpci)+v(outnci)) - v(vcmocib)
lsrvcib srvcib xotacib.cmfb 1G
bsrvch srvch 0 v = v(xotach.vbn) + 0.5*(v(outpch)+v(outnch)) - v(vcmoch)
lsrvch srvch xotach.cmfb 1G
bsrvchb srvchb 0 v = v(xotachb.vbn) + 0.5*(v(outpch)+v(outnch)) - v(vcmochb)
lsrvchb srvchb xotachb.cmfb 1G

* integrating phase, differential loop broken at the OTA inputs
* Feed the virtual grounds through 1 GH: gate leakage would pull a 1 Tohm path 0.5 V off VCMI.
vddi vdd vddi 0
xotai ipi ini outpi outni ib2i vcmoi lo hi hi lo vddi 0 ota2
lbrpi xpi ipi 1G
lbrni xni ini 1G
cinjpi ipi injpi 1
cinjni ini injni 1
vinjpi injpi 0 dc 0 ac 0.5
vinjni injni 0 dc 0 ac -0.5
ldcpi xpi vcmii 1G
ldcni xni vcmii 1G
xcspi xpi vcmoi cap_cmim w=18.2u l=18.2u
xcsni xni vcmoi cap_cmim w=18.2u l=18.2u
xcbpcsi vcmoi 0 cparasitic c=5.2f
xcipi xpi outni cap_cmim w=18.2u l=18.2u
xcini xni outpi cap_cmim w=18.2u l=18.2u
xcbpcipi outni 0 cparasitic c=2.6f
xcbpcini outpi 0 cparasitic c=2.6f
xcwxpi xpi 0 cparasitic c=15f
xcwxni xni 0 cparasitic c=15f
xcwopi outpi 0 cparasitic c=100f
xcwoni outni 0 cparasitic c=100f

* hold phase, differential loop broken at the OTA inputs
xotah iph inh outph outnh ib2h vcmoh hi lo lo hi vdd 0 ota2
lbrph xph iph 1G
lbrnh xnh inh 1G
cinjph iph injph 1
cinjnh inh injnh 1
vinjph injph 0 dc 0 ac 0.5
vinjnh injnh 0 dc 0 ac -0.5
ldcph xph vcmih 1G
ldcnh xnh vcmih 1G
xciph xph outnh cap_cmim w=18.2u l=18.2u
xcinh xnh outph cap_cmim w=18.2u l=18.2u
xcbpciph outnh 0 cparasitic c=2.6f
xcbpcinh outph 0 cparasitic c=2.6f
xcwxph xph 0 cparasitic c=100f
xcwxnh xnh 0 cparasitic c=100f
* summer load
xsumh outph outnh vcmoh vcmch hisrc losrc vdd sumload
xcwoph outph 0 cparasitic c=100f
xcwonh outnh 0 cparasitic c=100f

* common-mode loop, integrating phase
* Drive the CMFB node of xotaci, copy its outputs onto xotacib and read the CMFB node that
* they return there, so the loop is cut between the sense capacitors and the sink gates.
xotaci xpci xnci outpci outnci ib2ci vcmoci lo hi hi lo vdd 0 ota2
ccmci xotaci.cmfb injci 1
vinjci injci 0 dc 0 ac 1
ldcpci xpci vcmici 1G
ldcnci xnci vcmici 1G
xcspci xpci vcmoci cap_cmim w=18.2u l=18.2u
xcsnci xnci vcmoci cap_cmim w=18.2u l=18.2u
xcbpcsci vcmoci 0 cparasitic c=5.2f
xcipci xpci outnci cap_cmim w=18.2u l=18.2u
xcinci xnci outpci cap_cmim w=18.2u l=18.2u
xcbpcipci outnci 0 cparasitic c=2.6f
xcbpcinci outpci 0 cparasitic c=2.6f
xcwxpci xpci 0 cparasitic c=15f
xcwxnci xnci 0 cparasitic c=15f
xcwopci outpci 0 cparasitic c=100f
xcwonci outnci 0 cparasitic c=100f
xotacib vcmicib vcmicib outpcib outncib ib2cib vcmocib lo hi hi lo vdd 0 ota2
ecpcib outpcib 0 outpci 0 1
ecncib outncib 0 outnci 0 1

* common-mode loop, hold phase
xotach xpch xnch outpch outnch ib2ch vcmoch hi lo lo hi vdd 0 ota2
ccmch xotach.cmfb injch 1
vinjch injch 0 dc 0 ac 1
ldcpch xpch vcmich 1G
ldcnch xnch vcmich 1G
xcipch xpch outnch cap_cmim w=18.2u l=18.2u
xcinch xnch outpch cap_cmim w=18.2u l=18.2u
xcbpcipch outnch 0 cparasitic c=2.6f
xcbpcinch outpch 0 cparasitic c=2.6f
xcwxpch xpch 0 cparasitic c=100f
xcwxnch xnch 0 cparasitic c=100f
* summer load
xsumch outpch outnch vcmoch vcmcch hisrc losrc vdd sumload
xcwopch outpch 0 cparasitic c=100f
xcwonch outnch 0 cparasitic c=100f
xotachb vcmichb vcmichb outpchb outnchb ib2chb vcmochb hi lo lo hi vdd 0 ota2
ecpchb outpchb 0 outpch 0 1
ecnchb outnchb 0 outnch 0 1

.control
save i(vddi) v(outpi) v(outni) v(vcmoi) v(outph) v(outnh) v(vcmoh)
save v(ipi) v(ini) v(xpi) v(xni) v(iph) v(inh) v(xph) v(xnh)
save v(xotaci.cmfb) v(xotacib.cmfb) v(xotach.cmfb) v(xotachb.cmfb)

* operating point and its common-mode check
op
let ota2_current_ua = 1e6*i(vddi)
let cmerri = 1e3*(0.5*(v(outpi)+v(outni)) - v(vcmoi))
let cmerrh = 1e3*(0.5*(v(outph)+v(outnh)) - v(vcmoh))
let out_cm_error_mv = cmerri
if abs(cmerrh) > abs(cmerri)
  let out_cm_error_mv = cmerrh
end
print ota2_current_ua
print out_cm_error_mv
set cmok = 0
if abs(out_cm_error_mv) < 10
  set cmok = 1
end

* own DC gain at the pins
ac lin 1 1 1
let gain_db = db((v(outpi)-v(outni))/(v(ipi)-v(ini)))
if $cmok = 1
  print gain_db
end

* loop gains
ac dec 40 100k 10G
let ti = -(v(xpi)-v(xni))/(v(ipi)-v(ini))
let th = -(v(xph)-v(xnh))/(v(iph)-v(inh))
let tci = -v(xotacib.cmfb)/v(xotaci.cmfb)
let tch = -v(xotachb.cmfb)/v(xotach.cmfb)
let tidb = db(ti)
let thdb = db(th)
let tcidb = db(tci)
let tchdb = db(tch)
let tiph = 180/pi*cph(ti)
let thph = 180/pi*cph(th)
let tciph = 180/pi*cph(tci)
let tchph = 180/pi*cph(tch)

* unity-gain frequencies, left at -1 when a loop never crosses
let int_unity_hz = -1
let hold_unity_hz = -1
let cm_int_unity_hz = -1
let cm_hold_unity_hz = -1
meas ac int_unity_hz when tidb=0 fall=1
meas ac hold_unity_hz when thdb=0 fall=1
meas ac cm_int_unity_hz when tcidb=0 fall=1
meas ac cm_hold_unity_hz when tchdb=0 fall=1

* margins, only from a valid operating point
if $cmok = 1
  if int_unity_hz > 0
    meas ac int_phase_deg find tiph at=int_unity_hz
    let phase_margin_deg = 180 + int_phase_deg
    print phase_margin_deg
  end
  if hold_unity_hz > 0
    meas ac hold_phase_deg find thph at=hold_unity_hz
    let hold_phase_margin_deg = 180 + hold_phase_deg
    print hold_phase_margin_deg
  end
  if cm_int_unity_hz > 0
    if cm_hold_unity_hz > 0
      meas ac cm_int_phase_deg find tciph at=cm_int_unity_hz
      meas ac cm_hold_phase_deg find tchph at=cm_hold_unity_hz
      let cm_phase_margin_deg = 180 + cm_int_phase_deg
      if cm_hold_phase_deg < cm_int_phase_deg
        let cm_phase_margin_deg = 180 + cm_hold_phase_deg
      end
      print cm_phase_margin_deg
    end
  end
end
rusage time
.endc
.end
