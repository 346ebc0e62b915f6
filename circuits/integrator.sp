.include ota.sp
.include bias.sp

.subckt integrator VINP VINN DACP DACN OTAP OTAN OUTP OUTN RST RSTB VREFP VREFN IBIAS VDD VSS

* input resistors, nine units and a trim segment so that Rs + Rin matches Rdac + Ron
xrinp1 VINP RINP1 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinp2 RINP1 RINP2 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinp3 RINP2 RINP3 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinp4 RINP3 RINP4 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinp5 RINP4 RINP5 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinp6 RINP5 RINP6 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinp7 RINP6 RINP7 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinp8 RINP7 RINP8 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinp9 RINP8 RINP9 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinp10 RINP9 SUMP VSS rppd w=1u l=35.5u $ trim, rs + rin = rdac + ron
xrinn1 VINN RINN1 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinn2 RINN1 RINN2 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinn3 RINN2 RINN3 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinn4 RINN3 RINN4 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinn5 RINN4 RINN5 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinn6 RINN5 RINN6 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinn7 RINN6 RINN7 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinn8 RINN7 RINN8 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinn9 RINN8 RINN9 VSS rppd w=1u l=38.7u $ 10 kohm unit, matched to rdac
xrinn10 RINN9 SUMN VSS rppd w=1u l=35.5u $ trim, rs + rin = rdac + ron

* dac resistors, ten units
xrdacp1 DACP RDACP1 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacp2 RDACP1 RDACP2 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacp3 RDACP2 RDACP3 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacp4 RDACP3 RDACP4 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacp5 RDACP4 RDACP5 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacp6 RDACP5 RDACP6 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacp7 RDACP6 RDACP7 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacp8 RDACP7 RDACP8 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacp9 RDACP8 RDACP9 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacp10 RDACP9 SUMP VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn1 DACN RDACN1 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn2 RDACN1 RDACN2 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn3 RDACN2 RDACN3 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn4 RDACN3 RDACN4 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn5 RDACN4 RDACN5 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn6 RDACN5 RDACN6 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn7 RDACN6 RDACN7 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn8 RDACN7 RDACN8 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn9 RDACN8 RDACN9 VSS rppd w=1u l=38.7u $ 10 kohm unit
xrdacn10 RDACN9 SUMN VSS rppd w=1u l=38.7u $ 10 kohm unit

* integrating capacitors, bottom plate on the output side
xcintp SUMP OUTN cap_cmim w=25.8u l=25.8u $ 1 pF, t/rc of 0.25 with 100 kohm
xcintn SUMN OUTP cap_cmim w=25.8u l=25.8u $ 1 pF, t/rc of 0.25 with 100 kohm

* reset switches, pmos well tied to the summing node
xmrnp SUMP RST OUTN VSS sg13_lv_nmos w=8u l=1u ng=1 $ long l, lower vth at 0.6 V
xmrpp SUMP RSTB OUTN SUMP sg13_lv_pmos w=12u l=0.13u ng=1 $ no body effect, 1.1 kohm with the nmos at ss_cold
xmrnn SUMN RST OUTP VSS sg13_lv_nmos w=8u l=1u ng=1 $ long l, lower vth at 0.6 V
xmrpn SUMN RSTB OUTP SUMN sg13_lv_pmos w=12u l=0.13u ng=1 $ no body effect, 1.1 kohm with the nmos at ss_cold

* constant-gm bias for the input pair's current
xbias NTRACK VDD VSS bias

* amplifier, common-mode sense on the load side
xota SUMP SUMN OTAP OTAN OUTP OUTN VREFP VREFN IBIAS NTRACK VDD VSS ota

.ends integrator
