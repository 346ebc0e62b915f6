* The cells of bench headroom
* integrator
.subckt ota INP INN OUTP OUTN SENSEP SENSEN VREFP VREFN IBIAS VDD VSS
xm1 FOLDN INP TAIL VSS sg13_lv_nmos w=96u l=1u ng=16
xm3 FOLDN PB VDD VDD sg13_lv_pmos w=294u l=0.6u ng=23
xm4 FOLDP PB VDD VDD sg13_lv_pmos w=294u l=0.6u ng=23
xm5 OUTN PCB FOLDN VDD sg13_lv_pmos w=50u l=0.3u ng=10
xm6 OUTP PCB FOLDP VDD sg13_lv_pmos w=50u l=0.3u ng=10
xm7 OUTN NCB SINKN VSS sg13_lv_nmos w=80u l=1u ng=10
xm8 OUTP NCB SINKP VSS sg13_lv_nmos w=80u l=1u ng=10
xm9 SINKN IBIAS VSS VSS sg13_lv_nmos w=64u l=2u ng=16
xm10 SINKP IBIAS VSS VSS sg13_lv_nmos w=64u l=2u ng=16
xm9c SINKN CMY VSS VSS sg13_lv_nmos w=56u l=2u ng=14
xm10c SINKP CMY VSS VSS sg13_lv_nmos w=56u l=2u ng=14
xrcm1 VREFP CMR1 VSS rppd w=0.5u l=38.5u b=0
.ends ota

.subckt integrator VINP VINN DACP DACN OTAP OTAN OUTP OUTN RST RSTB VREFP VREFN IBIAS VDD VSS
xrinp1 VINP SUMP VSS rppd w=1u l=38.7u
xmrnp SUMP RST OUTN VSS sg13_lv_nmos w=8u l=1u ng=1
xota SUMP SUMN OTAP OTAN OUTP OUTN VREFP VREFN IBIAS VDD VSS ota
.ends integrator
