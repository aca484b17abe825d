* Two blocks for the parameter script's tests, written for them
.subckt ota1 INP INN OUTP OUTN IB1 VCMO CH CHB P1 P1B P2 P2B VDD VSS
xma fa ga ps ps sg13_lv_pmos w=384u l=0.35u ng=48
xmc ma vcn1 sa VSS sg13_lv_nmos w=40u l=0.5u ng=8
.ends ota1
.subckt switchcap1 INP INN VREFP VREFN VCMI CAL XP XN OUTP OUTN P1 P1B P1D P1DB P2 P2B P2D P2DB DACP DACN VDD VSS
xc1 tp bp cap_cmim w=20.95u l=20.95u
xc2 tp bp cap_cmim w=20.95u l=20.95u
xc3 bp tp cap_cmim w=20.95u l=20.95u
xc4 tn bn cap_cmim w=20.95u l=20.95u
xc5 tn bn cap_cmim w=20.95u l=20.95u
xc6 tn bn cap_cmim w=20.95u l=20.95u
xc7 tp dp cap_cmim w=20.95u l=20.95u
xc8 tn dn cap_cmim w=20.95u l=20.95u
xc9 XN OUTP cap_cmim w=20.95u l=20.95u
xc10 XN OUTP cap_cmim w=20.95u l=20.95u
xc11 XN OUTP cap_cmim w=20.95u l=20.95u
xc12 XP OUTN cap_cmim w=20.95u l=20.95u
xc13 XP OUTN cap_cmim w=20.95u l=20.95u
xc14 tp VSS cparasitic c=10f
.ends switchcap1
