* First OTA loop gain, integrating and hold phases, common-mode loop
.include ../circuits/bias.sp
.include ../circuits/ota1.sp
.include ../circuits/switchcap2.sp
.include ../circuits/summer.sp
.include ../circuits/comparator.sp

* chopper state: 1 runs with CH high, 0 with CH low
.param chs=1

* supply
vsup vdd 0 {vdd}

* static phases and chopper
vhi hisrc 0 {vdd}
vlo losrc 0 0
vch chsrc 0 {vdd*chs}
vchb chbsrc 0 {vdd*(1-chs)}

* Give each OTA copy its own driver resistors, because copies on shared phase nets disturb one
* another, in the AC runs and in the Newton steps of the operating point.
.subckt drivers HISRC LOSRC CHSRC CHBSRC HI LO CH CHB
rhi HISRC HI 100
rlo LOSRC LO 100
rch CHSRC CH 100
rchb CHBSRC CHB 100
.ends drivers

* Each OTA gets its own bias block, because two diodes on one IB1 pin would split its current.
* Differential loops use Tian's method at the output pins: copies ending in v carry the voltage
* injection and copies ending in c the current injection, so both come out of one AC run.
* Names carry i (integrating phase) or h (hold phase).
.subckt ota1bias VDD IB1 VCMI VCMO VCMC
xbias VDD 0 IB1 ib2 VCMI VCMO VCMC bias
* IB2 load as ota2 presents it
xmib2 ib2 ib2 VDD VDD sg13_lv_pmos w=10u l=2u ng=2
.ends ota1bias

* Integrating-phase network: C_S1 and C_D1 to their P2 bottom-plate nodes, C_I1 across
.subckt intnet XP XN OUTP OUTN
xcsp XP bsp cap_cmim w=93.75u l=93.75u
xcsn XN bsn cap_cmim w=93.75u l=93.75u
xcbpsp bsp 0 cparasitic c=68.6f
xcbpsn bsn 0 cparasitic c=68.6f
rsp bsp 0 50
rsn bsn 0 50
xcdp XP bdp cap_cmim w=29.6u l=29.6u
xcdn XN bdn cap_cmim w=29.6u l=29.6u
xcbpdp bdp 0 cparasitic c=6.8f
xcbpdn bdn 0 cparasitic c=6.8f
rdp bdp 0 200
rdn bdn 0 200
xcip XP OUTN cap_cmim w=93.75u l=93.75u
xcin XN OUTP cap_cmim w=93.75u l=93.75u
xcbpip OUTN 0 cparasitic c=68.6f
xcbpin OUTP 0 cparasitic c=68.6f
xcwxp XP 0 cparasitic c=50f
xcwxn XN 0 cparasitic c=50f
xcwop OUTP 0 cparasitic c=300f
xcwon OUTN 0 cparasitic c=300f
.ends intnet

* Hold-phase network: C_I1 across, open switches on the inputs, next stage on the outputs
* The next stage is switchcap2 and the summer with P1 and P1D high, behind their own transmission
* gates. Its phases have their own driver resistors, so it adds nothing to the shared phase nets.
.subckt holdnet XP XN OUTP OUTN VCMI VCMO VCMC HISRC LOSRC VDD
xcip XP OUTN cap_cmim w=93.75u l=93.75u
xcin XN OUTP cap_cmim w=93.75u l=93.75u
xcbpip OUTN 0 cparasitic c=68.6f
xcbpin OUTP 0 cparasitic c=68.6f
xcwxp XP 0 cparasitic c=200f
xcwxn XN 0 cparasitic c=200f
xcwop OUTP 0 cparasitic c=200f
xcwon OUTN 0 cparasitic c=200f

* hold-phase levels
rhi HISRC hi 100
rlo LOSRC lo 100

* switchcap2 sampling x1, ota2's pins held through 1 GH
xsc2 OUTP OUTN VCMI VCMO xp2 xn2 x2p x2n hi lo hi lo lo hi lo hi VDD 0 switchcap2
lxp2 xp2 VCMI 1G
lxn2 xn2 VCMI 1G
lx2p x2p VCMO 1G
lx2n x2n VCMO 1G

* summer following x1 and x2, shunt inputs at 0 V
xsum inp inn OUTP OUTN x2p x2n VCMC lo sump sumn hi lo lo hi VDD 0 summer
rinp inp 0 100
rinn inn 0 100

* comparator precharged, top nodes held near their reset level through 1 GH
xcmp sump sumn lo y yb dout VDD 0 comparator
lsump sump VCMC 1G
lsumn sumn VCMC 1G
.ends holdnet

* Bench-only DC paths: each input pair gets VCMI less half the output difference through 1 GH,
* and each CMFB node gets the steady state of the switched-capacitor loop,
* cmfb - vbn = output common mode - VCMO, also through 1 GH.
.subckt dcpaths XP XN OUTP OUTN VCMI VCMO CMFB VBN
bdp dp 0 v = v(VCMI) - 0.5*(v(OUTP)-v(OUTN))
bdn dn 0 v = v(VCMI) + 0.5*(v(OUTP)-v(OUTN))
lp dp XP 1G
ln dn XN 1G
bcm cm 0 v = v(VBN) + 0.5*(v(OUTP)+v(OUTN)) - v(VCMO)
lcm cm CMFB 1G
.ends dcpaths

* integrating phase, voltage injection
xbiasiv vdd ib1iv vcmiiv vcmoiv vcmciv ota1bias
vddiv vdd vddiv 0
xdrviv hisrc losrc chsrc chbsrc hiiv loiv chiv chbiv drivers
xotaiv xpiv xniv outpiv outniv ib1iv vcmoiv chiv chbiv loiv hiiv hiiv loiv vddiv 0 ota1
xdciv xpiv xniv outpiv outniv vcmiiv vcmoiv xotaiv.cmfb xotaiv.vbn dcpaths
vzpiv npiv outpiv dc 0 ac 1
vzniv nniv outniv dc 0 ac 1 180
xnetiv xpiv xniv npiv nniv intnet

* integrating phase, current injection
xbiasic vdd ib1ic vcmiic vcmoic vcmcic ota1bias
xdrvic hisrc losrc chsrc chbsrc hiic loic chic chbic drivers
xotaic xpic xnic outpic outnic ib1ic vcmoic chic chbic loic hiic hiic loic vdd 0 ota1
xdcic xpic xnic outpic outnic vcmiic vcmoic xotaic.cmfb xotaic.vbn dcpaths
vzpic npic outpic dc 0
vznic nnic outnic dc 0
izpic 0 npic dc 0 ac 1
iznic 0 nnic dc 0 ac 1 180
xnetic xpic xnic npic nnic intnet

* hold phase, voltage injection
xbiashv vdd ib1hv vcmihv vcmohv vcmchv ota1bias
xdrvhv hisrc losrc chsrc chbsrc hihv lohv chhv chbhv drivers
xotahv xphv xnhv outphv outnhv ib1hv vcmohv chhv chbhv hihv lohv lohv hihv vdd 0 ota1
xdchv xphv xnhv outphv outnhv vcmihv vcmohv xotahv.cmfb xotahv.vbn dcpaths
vzphv nphv outphv dc 0 ac 1
vznhv nnhv outnhv dc 0 ac 1 180
xnethv xphv xnhv nphv nnhv vcmihv vcmohv vcmchv hisrc losrc vdd holdnet

* hold phase, current injection
xbiashc vdd ib1hc vcmihc vcmohc vcmchc ota1bias
xdrvhc hisrc losrc chsrc chbsrc hihc lohc chhc chbhc drivers
xotahc xphc xnhc outphc outnhc ib1hc vcmohc chhc chbhc hihc lohc lohc hihc vdd 0 ota1
xdchc xphc xnhc outphc outnhc vcmihc vcmohc xotahc.cmfb xotahc.vbn dcpaths
vzphc nphc outphc dc 0
vznhc nnhc outnhc dc 0
izphc 0 nphc dc 0 ac 1
iznhc 0 nnhc dc 0 ac 1 180
xnethc xphc xnhc nphc nnhc vcmihc vcmohc vcmchc hisrc losrc vdd holdnet

* Common-mode loops: the first copy has its CMFB node driven, the second copy sees the first
* one's outputs and returns the CMFB voltage it would produce.

* common-mode loop, integrating phase
xbiasci vdd ib1ci vcmici vcmoci vcmcci ota1bias
xdrvci hisrc losrc chsrc chbsrc hici loci chci chbci drivers
xotaci xpci xnci outpci outnci ib1ci vcmoci chci chbci loci hici hici loci vdd 0 ota1
xdcci xpci xnci outpci outnci vcmici vcmoci xotaci.cmfb xotaci.vbn dcpaths
ccmci xotaci.cmfb injci 1
vinjci injci 0 dc 0 ac 1
xnetci xpci xnci outpci outnci intnet
xbiascr vdd ib1cr vcmicr vcmocr vcmccr ota1bias
xdrvcr hisrc losrc chsrc chbsrc hicr locr chcr chbcr drivers
xotacr vcmicr vcmicr outpcr outncr ib1cr vcmocr chcr chbcr locr hicr hicr locr vdd 0 ota1
ecpcr outpcr 0 outpci 0 1
ecncr outncr 0 outnci 0 1
bsrvcr srvcr 0 v = v(xotacr.vbn) + 0.5*(v(outpci)+v(outnci)) - v(vcmocr)
lsrvcr srvcr xotacr.cmfb 1G

* common-mode loop, hold phase
xbiasch vdd ib1ch vcmich vcmoch vcmcch ota1bias
xdrvch hisrc losrc chsrc chbsrc hich loch chch chbch drivers
xotach xpch xnch outpch outnch ib1ch vcmoch chch chbch hich loch loch hich vdd 0 ota1
xdcch xpch xnch outpch outnch vcmich vcmoch xotach.cmfb xotach.vbn dcpaths
ccmch xotach.cmfb injch 1
vinjch injch 0 dc 0 ac 1
xnetch xpch xnch outpch outnch vcmich vcmoch vcmcch hisrc losrc vdd holdnet
xbiashr vdd ib1hr vcmihr vcmohr vcmchr ota1bias
xdrvhr hisrc losrc chsrc chbsrc hihr lohr chhr chbhr drivers
xotahr vcmihr vcmihr outphr outnhr ib1hr vcmohr chhr chbhr hihr lohr lohr hihr vdd 0 ota1
ecphr outphr 0 outpch 0 1
ecnhr outnhr 0 outnch 0 1
bsrvhr srvhr 0 v = v(xotahr.vbn) + 0.5*(v(outpch)+v(outnch)) - v(vcmohr)
lsrvhr srvhr xotahr.cmfb 1G

* Shunt every node with 1 Tohm, because without it the operating point of one mismatch sample at tt
* fails every stepping method. It is over 1e5 times the output resistance of ota1.
.options rshunt=1e12

* Lower gmin and take larger pivots, because with the 768 um input pair the operating point at ss_cold
* failed every stepping method in one chopper state or the other (seen on the drawn ota1).
.options gmin=1e-15 pivrel=0.1

* starting point for the operating point at every copy
.nodeset v(xotaiv.cmfb)={0.34+0.3*(1.2-vdd)} v(xotaiv.fa)={0.17*vdd} v(xotaiv.fb)={0.17*vdd} v(xotaiv.ma)={0.3*vdd} v(xotaiv.mb)={0.3*vdd}
.nodeset v(xotaiv.ps)={0.22*vdd+0.4} v(xotaiv.da)={vdd-0.25} v(xotaiv.db)={vdd-0.25} v(xotaiv.qa)={vdd-0.26} v(xotaiv.qb)={vdd-0.26}
.nodeset v(xotaiv.vbn)={0.34+0.3*(1.2-vdd)} v(xotaiv.vcn1)=0.52 v(xotaiv.vcn2)=0.68 v(xotaiv.vcp)={vdd-0.78} v(ib1iv)={vdd-0.5}
.nodeset v(outpiv)={vdd/2} v(outniv)={vdd/2} v(xpiv)={0.22*vdd} v(xniv)={0.22*vdd}
.nodeset v(xotaic.cmfb)={0.34+0.3*(1.2-vdd)} v(xotaic.fa)={0.17*vdd} v(xotaic.fb)={0.17*vdd} v(xotaic.ma)={0.3*vdd} v(xotaic.mb)={0.3*vdd}
.nodeset v(xotaic.ps)={0.22*vdd+0.4} v(xotaic.da)={vdd-0.25} v(xotaic.db)={vdd-0.25} v(xotaic.qa)={vdd-0.26} v(xotaic.qb)={vdd-0.26}
.nodeset v(xotaic.vbn)={0.34+0.3*(1.2-vdd)} v(xotaic.vcn1)=0.52 v(xotaic.vcn2)=0.68 v(xotaic.vcp)={vdd-0.78} v(ib1ic)={vdd-0.5}
.nodeset v(outpic)={vdd/2} v(outnic)={vdd/2} v(xpic)={0.22*vdd} v(xnic)={0.22*vdd}
.nodeset v(xotahv.cmfb)={0.34+0.3*(1.2-vdd)} v(xotahv.fa)={0.17*vdd} v(xotahv.fb)={0.17*vdd} v(xotahv.ma)={0.3*vdd} v(xotahv.mb)={0.3*vdd}
.nodeset v(xotahv.ps)={0.22*vdd+0.4} v(xotahv.da)={vdd-0.25} v(xotahv.db)={vdd-0.25} v(xotahv.qa)={vdd-0.26} v(xotahv.qb)={vdd-0.26}
.nodeset v(xotahv.vbn)={0.34+0.3*(1.2-vdd)} v(xotahv.vcn1)=0.52 v(xotahv.vcn2)=0.68 v(xotahv.vcp)={vdd-0.78} v(ib1hv)={vdd-0.5}
.nodeset v(outphv)={vdd/2} v(outnhv)={vdd/2} v(xphv)={0.22*vdd} v(xnhv)={0.22*vdd}
.nodeset v(xotahc.cmfb)={0.34+0.3*(1.2-vdd)} v(xotahc.fa)={0.17*vdd} v(xotahc.fb)={0.17*vdd} v(xotahc.ma)={0.3*vdd} v(xotahc.mb)={0.3*vdd}
.nodeset v(xotahc.ps)={0.22*vdd+0.4} v(xotahc.da)={vdd-0.25} v(xotahc.db)={vdd-0.25} v(xotahc.qa)={vdd-0.26} v(xotahc.qb)={vdd-0.26}
.nodeset v(xotahc.vbn)={0.34+0.3*(1.2-vdd)} v(xotahc.vcn1)=0.52 v(xotahc.vcn2)=0.68 v(xotahc.vcp)={vdd-0.78} v(ib1hc)={vdd-0.5}
.nodeset v(outphc)={vdd/2} v(outnhc)={vdd/2} v(xphc)={0.22*vdd} v(xnhc)={0.22*vdd}
.nodeset v(xotaci.cmfb)={0.34+0.3*(1.2-vdd)} v(xotaci.fa)={0.17*vdd} v(xotaci.fb)={0.17*vdd} v(xotaci.ma)={0.3*vdd} v(xotaci.mb)={0.3*vdd}
.nodeset v(xotaci.ps)={0.22*vdd+0.4} v(xotaci.da)={vdd-0.25} v(xotaci.db)={vdd-0.25} v(xotaci.qa)={vdd-0.26} v(xotaci.qb)={vdd-0.26}
.nodeset v(xotaci.vbn)={0.34+0.3*(1.2-vdd)} v(xotaci.vcn1)=0.52 v(xotaci.vcn2)=0.68 v(xotaci.vcp)={vdd-0.78} v(ib1ci)={vdd-0.5}
.nodeset v(outpci)={vdd/2} v(outnci)={vdd/2} v(xpci)={0.22*vdd} v(xnci)={0.22*vdd}
.nodeset v(xotach.cmfb)={0.34+0.3*(1.2-vdd)} v(xotach.fa)={0.17*vdd} v(xotach.fb)={0.17*vdd} v(xotach.ma)={0.3*vdd} v(xotach.mb)={0.3*vdd}
.nodeset v(xotach.ps)={0.22*vdd+0.4} v(xotach.da)={vdd-0.25} v(xotach.db)={vdd-0.25} v(xotach.qa)={vdd-0.26} v(xotach.qb)={vdd-0.26}
.nodeset v(xotach.vbn)={0.34+0.3*(1.2-vdd)} v(xotach.vcn1)=0.52 v(xotach.vcn2)=0.68 v(xotach.vcp)={vdd-0.78} v(ib1ch)={vdd-0.5}
.nodeset v(outpch)={vdd/2} v(outnch)={vdd/2} v(xpch)={0.22*vdd} v(xnch)={0.22*vdd}
.nodeset v(xotacr.cmfb)={0.34+0.3*(1.2-vdd)} v(xotacr.fa)={0.17*vdd} v(xotacr.fb)={0.17*vdd} v(xotacr.ma)={0.3*vdd} v(xotacr.mb)={0.3*vdd}
.nodeset v(xotacr.ps)={0.22*vdd+0.4} v(xotacr.da)={vdd-0.25} v(xotacr.db)={vdd-0.25} v(xotacr.qa)={vdd-0.26} v(xotacr.qb)={vdd-0.26}
.nodeset v(xotacr.vbn)={0.34+0.3*(1.2-vdd)} v(xotacr.vcn1)=0.52 v(xotacr.vcn2)=0.68 v(xotacr.vcp)={vdd-0.78} v(ib1cr)={vdd-0.5}
.nodeset v(xotahr.cmfb)={0.34+0.3*(1.2-vdd)} v(xotahr.fa)={0.17*vdd} v(xotahr.fb)={0.17*vdd} v(xotahr.ma)={0.3*vdd} v(xotahr.mb)={0.3*vdd}
.nodeset v(xotahr.ps)={0.22*vdd+0.4} v(xotahr.da)={vdd-0.25} v(xotahr.db)={vdd-0.25} v(xotahr.qa)={vdd-0.26} v(xotahr.qb)={vdd-0.26}
.nodeset v(xotahr.vbn)={0.34+0.3*(1.2-vdd)} v(xotahr.vcn1)=0.52 v(xotahr.vcn2)=0.68 v(xotahr.vcp)={vdd-0.78} v(ib1hr)={vdd-0.5}
.nodeset v(xnethv.sump)={0.7*vdd} v(xnethv.sumn)={0.7*vdd} v(xnethv.x2p)={vdd/2} v(xnethv.x2n)={vdd/2} v(xnethv.xp2)={0.22*vdd} v(xnethv.xn2)={0.22*vdd}
.nodeset v(xnethc.sump)={0.7*vdd} v(xnethc.sumn)={0.7*vdd} v(xnethc.x2p)={vdd/2} v(xnethc.x2n)={vdd/2} v(xnethc.xp2)={0.22*vdd} v(xnethc.xn2)={0.22*vdd}
.nodeset v(xnetch.sump)={0.7*vdd} v(xnetch.sumn)={0.7*vdd} v(xnetch.x2p)={vdd/2} v(xnetch.x2n)={vdd/2} v(xnetch.xp2)={0.22*vdd} v(xnetch.xn2)={0.22*vdd}

.control
set noaskquit
save all

let state = 0
repeat 2
  if state = 0
    echo "chopper state: CH high"
  else
    echo "chopper state: CH low"
  end

  * operating point and its common-mode check
  op
  let ota1_current_ua = 1e6*i(vddiv)
  let cmerri = 1e3*(0.5*(v(outpiv)+v(outniv)) - v(vcmoiv))
  let cmerrh = 1e3*(0.5*(v(outphv)+v(outnhv)) - v(vcmohv))
  let out_cm_error_mv = cmerri
  if abs(cmerrh) > abs(cmerri)
    let out_cm_error_mv = cmerrh
  end
  print ota1_current_ua
  print out_cm_error_mv
  set cmok = 0
  if abs(out_cm_error_mv) lt 10
    set cmok = 1
  end

  * Print failing figures for a chopper state whose common mode is off, because
  * otherwise the other state's figures would pass the rows alone.
  if $cmok = 0
    echo "common mode more than 10 mV off VCMO, so this chopper state's figures are printed as 0"
    echo "gain_db = 0"
    echo "phase_margin_deg = 0"
    echo "hold_phase_margin_deg = 0"
    echo "cm_phase_margin_deg = 0"
  end

  * own DC gain at the pins
  ac lin 1 10 10
  let gain_db = db((v(outpiv)-v(outniv))/(v(xpiv)-v(xniv)))
  if $cmok = 1
    print gain_db
  end

  * loop gains, Tian's method on the P half of the antisymmetric injection
  if $cmok = 1
    ac dec 40 10k 10G
    let ti = -1/(1-1/(2*(i(vzpiv)*v(npic)-v(npiv)*i(vzpic))+v(npiv)+i(vzpic)))
    let th = -1/(1-1/(2*(i(vzphv)*v(nphc)-v(nphv)*i(vzphc))+v(nphv)+i(vzphc)))
    let tci = -v(xotacr.cmfb)/v(xotaci.cmfb)
    let tch = -v(xotahr.cmfb)/v(xotach.cmfb)
    let tidb = db(ti)
    let thdb = db(th)
    let tcidb = db(tci)
    let tchdb = db(tch)
    let tiph = 180/pi*cph(ti)
    let thph = 180/pi*cph(th)
    let tciph = 180/pi*cph(tci)
    let tchph = 180/pi*cph(tch)
    set wr_singlescale
    set wr_vecnames
    wrdata ota1_loop_gain.txt tidb tiph thdb thph
    let fui = -1
    let fuh = -1
    let fuci = -1
    let fuch = -1
    meas ac fui when tidb=0 fall=1
    meas ac fuh when thdb=0 fall=1
    meas ac fuci when tcidb=0 fall=1
    meas ac fuch when tchdb=0 fall=1
    if fui gt 0
      meas ac phi find tiph at=fui
      let phase_margin_deg = 180 + phi
      print phase_margin_deg
    end
    if fuh gt 0
      meas ac phh find thph at=fuh
      let hold_phase_margin_deg = 180 + phh
      print hold_phase_margin_deg
    end
    if fuci gt 0
      if fuch gt 0
        meas ac phci find tciph at=fuci
        meas ac phch find tchph at=fuch
        let cm_phase_margin_deg = 180 + phci
        if phch lt phci
          let cm_phase_margin_deg = 180 + phch
        end
        print cm_phase_margin_deg
      end
    end
  end

  * other chopper state
  let state = state + 1
  if state < 2
    alterparam chs=0
    reset
  end
end
rusage time
.endc
.end
