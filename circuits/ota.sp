.subckt ota INP INN OUTP OUTN SENSEP SENSEN VREFP VREFN IBIAS VDD VSS

* bias reference, 10 uA sunk into the diode
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xmbn1 PBN IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xmbn1c PB NCB PBN VSS sg13_lv_nmos w=4u l=1u ng=1
* the cascode takes its gate from the pmos side, so this bleed starts the loop from ncb = 0
xrbs PB PBN VSS rhigh w=0.5u l=92u
xmbp PBD PB VDD VDD sg13_lv_pmos w=10u l=1u ng=1
xmbpc PB PCB PBD VDD sg13_lv_pmos w=5.3u l=0.3u ng=1

* cascode gate biases, one resistor drop above the current sources
xmbn2 PCB IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4
xmpc PCB PCB PCR VDD sg13_lv_pmos w=1.3u l=0.3u ng=1
xrpc VDD PCR VSS rppd w=1u l=24u
xmbp2 NCB PB VDD VDD sg13_lv_pmos w=10u l=1u ng=1
xmnc NCB NCB NCR VSS sg13_lv_nmos w=1u l=1u ng=1
xrnc NCR VSS VSS rppd w=1u l=12u

* input pair and tail
xm1 FOLDN INP TAIL VSS sg13_lv_nmos w=96u l=1u ng=16
xm2 FOLDP INN TAIL VSS sg13_lv_nmos w=96u l=1u ng=16
xm0 TAIL IBIAS VSS VSS sg13_lv_nmos w=400u l=2u ng=100

* folded branches, sink current split between bias and common-mode control
xm3 FOLDN PB VDD VDD sg13_lv_pmos w=180u l=1u ng=18
xm4 FOLDP PB VDD VDD sg13_lv_pmos w=180u l=1u ng=18
xm5 OUTN PCB FOLDN VDD sg13_lv_pmos w=20u l=0.3u ng=5
xm6 OUTP PCB FOLDP VDD sg13_lv_pmos w=20u l=0.3u ng=5
xm7 OUTN NCB SINKN VSS sg13_lv_nmos w=24u l=1u ng=6
xm8 OUTP NCB SINKP VSS sg13_lv_nmos w=24u l=1u ng=6
xm9 SINKN IBIAS VSS VSS sg13_lv_nmos w=44u l=2u ng=11
xm10 SINKP IBIAS VSS VSS sg13_lv_nmos w=44u l=2u ng=11
xm9c SINKN CMY VSS VSS sg13_lv_nmos w=44u l=2u ng=11
xm10c SINKP CMY VSS VSS sg13_lv_nmos w=44u l=2u ng=11

* common-mode error amplifier, degenerated pairs against both references, folded
xma1 CMFX SENSEP SA1 VSS sg13_lv_nmos w=24u l=0.5u ng=4
xmb1 CMFY VREFP SB1 VSS sg13_lv_nmos w=24u l=0.5u ng=4
xma2 CMFX SENSEN SA2 VSS sg13_lv_nmos w=24u l=0.5u ng=4
xmb2 CMFY VREFN SB2 VSS sg13_lv_nmos w=24u l=0.5u ng=4
xrd1 SA1 SB1 VSS rppd w=0.5u l=290u
xrd2 SA2 SB2 VSS rppd w=0.5u l=290u
xmta1 SA1 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xmtb1 SB1 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xmta2 SA2 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xmtb2 SB2 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1
xmfx CMFX PB VDD VDD sg13_lv_pmos w=12.5u l=1u ng=1
xmfy CMFY PB VDD VDD sg13_lv_pmos w=12.5u l=1u ng=1
xmcx CMX PCB CMFX VDD sg13_lv_pmos w=4u l=0.3u ng=1
xmcy CMY PCB CMFY VDD sg13_lv_pmos w=4u l=0.3u ng=1
xmnx CMX CMX VSS VSS sg13_lv_nmos w=12u l=2u ng=3
xmny CMY CMX VSS VSS sg13_lv_nmos w=12u l=2u ng=3
xcc1 OUTP CMY cap_cmim w=4u l=4u
xcc2 OUTN CMY cap_cmim w=4u l=4u

* wire loads
xcw1 FOLDN VSS cparasitic c=5f
xcw2 FOLDP VSS cparasitic c=5f
xcw3 TAIL VSS cparasitic c=5f
xcw4 CMY VSS cparasitic c=2f
.ends ota
