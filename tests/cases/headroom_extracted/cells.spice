* The cells of bench headroom
* integrator
.subckt integrator VINP VINN DACP DACN OTAP OTAN OUTP OUTN RST RSTB VREFP VREFN IBIAS VDD VSS
X1 xota_foldn xota_pb VDD VDD sg13_lv_pmos ad=2.4282p pd=13.16u as=4.3452p ps=26.24u w=12.78u l=0.6u pre_layout=0
X2 VDD xota_pb xota_foldn VDD sg13_lv_pmos ad=2.4282p pd=13.16u as=2.4282p ps=13.16u w=12.78u l=0.6u pre_layout=0
X3 xota_foldp xota_pb VDD VDD sg13_lv_pmos ad=4.3452p pd=26.24u as=2.4282p ps=13.16u w=12.78u l=0.6u pre_layout=0
X4 OTAN xota_pcb xota_foldn VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X5 OTAP xota_pcb xota_foldp VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X6 OTAN xota_ncb xota_sinkn VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X7 OTAP xota_ncb xota_sinkp VSS sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X8 xota_sinkn IBIAS VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=2u pre_layout=0
X9 VSS IBIAS xota_sinkp VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X10 xota_sinkn xota_cmy VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X11 xota_sinkp xota_cmy VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X12 xota_foldn sump xota_tail VSS sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1u pre_layout=0
X13 VDD VDD xota_foldn VDD sg13_lv_pmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=1u l=0.6u pre_layout=0
X14 xota_sinkn xota_cmy VSS rppd l=38.5u w=0.5u b=0
Cw1 OTAN VSS 1.2e-15
.ends

* comparator
.subckt comparator INP INN CLK Q QB VDD VSS
XMinp fp INP tail1 VSS sg13_lv_nmos w=4u l=0.5u ng=1
.ends comparator
