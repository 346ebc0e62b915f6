.subckt ota INP INN OUTP OUTN SENSEP SENSEN VREFP VREFN IBIAS NTRACK VDD VSS

* bias reference, 10 uA sunk into the diode
xmbias IBIAS IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ long l, matches every mirror
xmbn1 PBN IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ 10 uA into the pmos reference
xmbn1c PB NCB PBN VSS sg13_lv_nmos w=4u l=1u ng=1 $ cascode, holds pbn near the diode
* the cascode takes its gate from the pmos side, so this bleed starts the loop from ncb = 0
xrbs PB PBN VSS rhigh w=0.5u l=92u
xmbp PBD PB VDD VDD sg13_lv_pmos w=12u l=0.6u ng=1 $ pmos reference, l as the sources
xmbpc PB PCB PBD VDD sg13_lv_pmos w=5.3u l=0.3u ng=1 $ cascode of the reference

* start-up kick
* the bleed alone took 0.9 us to pull pb down through the mirror gates at ss_cold, so an inverter on ncb
* pulls pb down until the nmos cascode bias is up
xmsp KICK NCB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 $ weak, trips with ncb near 0.3 V
xmsn KICK NCB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 $ holds the kick off once ncb is up
xmsk PB KICK VSS VSS sg13_lv_nmos w=1u l=4u ng=1 $ tens of uA into pb while kicking

* cascode gate biases, one resistor drop above the current sources
xmbn2 PCB IBIAS VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ 10 uA into the cascode bias
xmpc PCB PCB PCR VDD sg13_lv_pmos w=7.5u l=0.3u ng=1 $ cascode current density, so vsg tracks xm5
xrpc VDD PCR VSS rppd w=1u l=62u $ 16 kohm, xm3 vds about 190 mV
xmbp2 NCB PB VDD VDD sg13_lv_pmos w=12u l=0.6u ng=1 $ 10 uA into the nmos cascode bias
xmnc NCB NCB NCR VSS sg13_lv_nmos w=12u l=1u ng=1 $ cascode current density, so vgs tracks xm7
xrnc NCR VSS VSS rppd w=1u l=70u $ 18 kohm, sink vds about 200 mV

* tracking reference from the constant-gm bias, for the tail and most of the folding current
xmtd NTRACK NTRACK VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ matches the tail fingers
xmbt PBT NTRACK VSS VSS sg13_lv_nmos w=16u l=2u ng=4 $ no cascode, ncb would push it into triode hot
xmbpt PBTD PBT VDD VDD sg13_lv_pmos w=19.3u l=0.6u ng=1 $ l as the folding sources
xmbptc PBT PCB PBTD VDD sg13_lv_pmos w=8.5u l=0.3u ng=1 $ cascode, density of xmbpc

* input pair and tail
xm1 FOLDN INP TAIL VSS sg13_lv_nmos w=96u l=1u ng=16 $ l of 1 um for vth at 0.6 V, area for 0.56 mV sigma
xm2 FOLDP INN TAIL VSS sg13_lv_nmos w=96u l=1u ng=16 $ l of 1 um for vth at 0.6 V, area for 0.56 mV sigma
xm0 TAIL NTRACK VSS VSS sg13_lv_nmos w=512u l=2u ng=128 $ 32 times the bias, 270 uA at tt

* folded branches, sink current split between bias and common-mode control
* the tracking sources give three quarters of half the tail and the fixed ones the rest, so the cascode
* branch runs near 60 uA at tt, gains current cold, where the phase margin needs it, and loses some hot
xm3t FOLDN PBT VDD VDD sg13_lv_pmos w=230.4u l=0.6u ng=18 $ 12 times the bias, wide for vdsat hot
xm4t FOLDP PBT VDD VDD sg13_lv_pmos w=230.4u l=0.6u ng=18 $ 12 times the bias, wide for vdsat hot
xm3 FOLDN PB VDD VDD sg13_lv_pmos w=115.2u l=0.6u ng=9 $ 96 uA, fixed
xm4 FOLDP PB VDD VDD sg13_lv_pmos w=115.2u l=0.6u ng=9 $ 96 uA, fixed
xm5 OUTN PCB FOLDN VDD sg13_lv_pmos w=50u l=0.3u ng=10 $ gm sets the folding pole
xm6 OUTP PCB FOLDP VDD sg13_lv_pmos w=50u l=0.3u ng=10 $ gm sets the folding pole
xm7 OUTN NCB SINKN VSS sg13_lv_nmos w=80u l=1u ng=10 $ long l for output resistance, wide for vdsat
xm8 OUTP NCB SINKP VSS sg13_lv_nmos w=80u l=1u ng=10 $ long l for output resistance, wide for vdsat
xm9 SINKN IBIAS VSS VSS sg13_lv_nmos w=48u l=2u ng=12 $ fixed 30 uA of the sink, below the branch's hot minimum
xm10 SINKP IBIAS VSS VSS sg13_lv_nmos w=48u l=2u ng=12 $ fixed 30 uA of the sink, below the branch's hot minimum
xm9c SINKN CMY VSS VSS sg13_lv_nmos w=56u l=2u ng=14 $ 35 uA under cmfb control, range for the corners
xm10c SINKP CMY VSS VSS sg13_lv_nmos w=56u l=2u ng=14 $ 35 uA under cmfb control, range for the corners

* common-mode target, 0.5375 V from the references
* the outputs sit below the 0.6 V input common mode because the pmos side of the cascode needs
* more headroom than the nmos side at 1.08 V and 125 C
xrcm1 VREFP CMR1 VSS rppd w=0.5u l=38.5u b=0 $ 20 kohm unit, 3.1 uA from the references
xrcm2 CMR1 CMR2 VSS rppd w=0.5u l=38.5u b=0 $ 20 kohm unit
xrcm3 CMR2 CMR3 VSS rppd w=0.5u l=38.5u b=0 $ 20 kohm unit
xrcm4 CMR3 CMR4 VSS rppd w=0.5u l=38.5u b=0 $ 20 kohm unit
xrcm5 CMR4 CMREF VSS rppd w=0.5u l=38.5u b=0 $ 20 kohm unit
xrcm6 CMREF CMR6 VSS rppd w=0.5u l=38.5u b=0 $ 20 kohm unit
xrcm7 CMR6 CMR7 VSS rppd w=0.5u l=38.5u b=0 $ 20 kohm unit
xrcm8 CMR7 VREFN VSS rppd w=0.5u l=38.5u b=0 $ 20 kohm unit

* common-mode error amplifier, degenerated pairs against the target, folded
xma1 CMFX SENSEP SA1 VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ small, a large pair notched the cm loop
xmb1 CMFY CMREF SB1 VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ matches the sense device
xma2 CMFX SENSEN SA2 VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ small, a large pair notched the cm loop
xmb2 CMFY CMREF SB2 VSS sg13_lv_nmos w=24u l=0.5u ng=4 $ matches the sense device
xrd1 SA1 SB1 VSS rppd w=0.5u l=290u $ 150 kohm, linear over the output swing
xrd2 SA2 SB2 VSS rppd w=0.5u l=290u $ 150 kohm, linear over the output swing
xmta1 SA1 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2.5 uA per source
xmtb1 SB1 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2.5 uA per source
xmta2 SA2 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2.5 uA per source
xmtb2 SB2 IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 2.5 uA per source
xmfx CMFX PB VDD VDD sg13_lv_pmos w=15u l=0.6u ng=1 $ folds both pairs, 12.5 uA
xmfy CMFY PB VDD VDD sg13_lv_pmos w=15u l=0.6u ng=1 $ folds both pairs, 12.5 uA
xmcx CMX PCB CMFX VDD sg13_lv_pmos w=4u l=0.3u ng=1 $ cascode for a high-impedance cmy
xmcy CMY PCB CMFY VDD sg13_lv_pmos w=4u l=0.3u ng=1 $ cascode for a high-impedance cmy
xmnx CMX CMX VSS VSS sg13_lv_nmos w=12u l=2u ng=3 $ mirror load, long l
xmny CMY CMX VSS VSS sg13_lv_nmos w=12u l=2u ng=3 $ mirror load, long l
xcc1 OUTP CMY cap_cmim w=4u l=4u $ 24 fF, sets the cm loop bandwidth
xcc2 OUTN CMY cap_cmim w=4u l=4u $ 24 fF, sets the cm loop bandwidth

.ends ota
