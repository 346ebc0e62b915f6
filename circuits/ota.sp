.subckt ota INP INN OUTP OUTN SENSEP SENSEN VREFP VREFN IBIAS VDD VSS

* bias reference, 10 uA sunk into the diode
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ long l, matches every mirror
xmbn1 PBN IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ 10 uA into the pmos reference
xmbn1c PB NCB PBN VSS sg13_lv_nmos w=4u l=1u ng=1 $ cascode, holds pbn near the diode
* the cascode takes its gate from the pmos side, so this bleed starts the loop from ncb = 0
xrbs PB PBN VSS rhigh w=0.5u l=92u
xmbp PBD PB VDD VDD sg13_lv_pmos w=10u l=1u ng=1 $ pmos reference, l as the sources
xmbpc PB PCB PBD VDD sg13_lv_pmos w=5.3u l=0.3u ng=1 $ cascode of the reference

* cascode gate biases, one resistor drop above the current sources
xmbn2 PCB IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ 10 uA into the cascode bias
xmpc PCB PCB PCR VDD sg13_lv_pmos w=1.3u l=0.3u ng=1 $ quarter-width replica of the cascodes
xrpc VDD PCR VSS rppd w=1u l=24u $ about 60 mV of drain margin
xmbp2 NCB PB VDD VDD sg13_lv_pmos w=10u l=1u ng=1 $ 10 uA into the nmos cascode bias
xmnc NCB NCB NCR VSS sg13_lv_nmos w=1u l=1u ng=1 $ replica of the nmos cascodes
xrnc NCR VSS VSS rppd w=1u l=12u $ about 30 mV of drain margin

* input pair and tail
xm1 FOLDN INP TAIL VSS sg13_lv_nmos w=96u l=1u ng=16 $ l of 1 um for vth at 0.6 V, area for 0.56 mV sigma
xm2 FOLDP INN TAIL VSS sg13_lv_nmos w=96u l=1u ng=16 $ l of 1 um for vth at 0.6 V, area for 0.56 mV sigma
xm0 TAIL IBIAS VSS VSS sg13_lv_nmos w=400u l=2u ng=100 $ 250 uA, 125 uA a side

* folded branches, sink current split between bias and common-mode control
xm3 FOLDN PB VDD VDD sg13_lv_pmos w=180u l=1u ng=18 $ 180 uA, pair plus 55 uA cascode branch
xm4 FOLDP PB VDD VDD sg13_lv_pmos w=180u l=1u ng=18 $ 180 uA, pair plus 55 uA cascode branch
xm5 OUTN PCB FOLDN VDD sg13_lv_pmos w=20u l=0.3u ng=5 $ short l keeps the folding pole high
xm6 OUTP PCB FOLDP VDD sg13_lv_pmos w=20u l=0.3u ng=5 $ short l keeps the folding pole high
xm7 OUTN NCB SINKN VSS sg13_lv_nmos w=24u l=1u ng=6 $ long l for output resistance
xm8 OUTP NCB SINKP VSS sg13_lv_nmos w=24u l=1u ng=6 $ long l for output resistance
xm9 SINKN IBIAS VSS VSS sg13_lv_nmos w=44u l=2u ng=11 $ fixed half of the sink
xm10 SINKP IBIAS VSS VSS sg13_lv_nmos w=44u l=2u ng=11 $ fixed half of the sink
xm9c SINKN CMY VSS VSS sg13_lv_nmos w=44u l=2u ng=11 $ half of the sink under cmfb control
xm10c SINKP CMY VSS VSS sg13_lv_nmos w=44u l=2u ng=11 $ half of the sink under cmfb control

* common-mode error amplifier, degenerated pairs against both references, folded
xma1 CMFX SENSEP SA1 VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ small, a large pair notched the cm loop
xmb1 CMFY VREFP SB1 VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ matches the sense device
xma2 CMFX SENSEN SA2 VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ small, a large pair notched the cm loop
xmb2 CMFY VREFN SB2 VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ matches the sense device
xrd1 SA1 SB1 VSS rppd w=0.5u l=290u $ 150 kohm, linear over the output swing
xrd2 SA2 SB2 VSS rppd w=0.5u l=290u $ 150 kohm, linear over the output swing
xmta1 SA1 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2.5 uA per source
xmtb1 SB1 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2.5 uA per source
xmta2 SA2 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2.5 uA per source
xmtb2 SB2 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2.5 uA per source
xmfx CMFX PB VDD VDD sg13_lv_pmos w=12.5u l=1u ng=1 $ folds both pairs, 12.5 uA
xmfy CMFY PB VDD VDD sg13_lv_pmos w=12.5u l=1u ng=1 $ folds both pairs, 12.5 uA
xmcx CMX PCB CMFX VDD sg13_lv_pmos w=4u l=0.3u ng=1 $ cascode for a high-impedance cmy
xmcy CMY PCB CMFY VDD sg13_lv_pmos w=4u l=0.3u ng=1 $ cascode for a high-impedance cmy
xmnx CMX CMX VSS VSS sg13_lv_nmos w=12u l=2u ng=3 $ mirror load, long l
xmny CMY CMX VSS VSS sg13_lv_nmos w=12u l=2u ng=3 $ mirror load, long l
xcc1 OUTP CMY cap_cmim w=4u l=4u $ 24 fF, sets the cm loop bandwidth
xcc2 OUTN CMY cap_cmim w=4u l=4u $ 24 fF, sets the cm loop bandwidth

* wire loads
xcw1 FOLDN VSS cparasitic c=5f
xcw2 FOLDP VSS cparasitic c=5f
xcw3 TAIL VSS cparasitic c=5f
xcw4 CMY VSS cparasitic c=2f
.ends ota
