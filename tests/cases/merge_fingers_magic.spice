* pair, extracted by Magic
.subckt pair IN OUT BIAS VDD VSS
X0 OUT IN tail VSS sg13_lv_nmos ad=1p pd=6u as=2p ps=12u w=4u l=1u pre_layout=0
X1 tail IN OUT VSS sg13_lv_nmos ad=3p pd=14u as=1p ps=6u w=4u l=1u pre_layout=0
X2 OUT IN tail VSS sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=1u pre_layout=0
X3 OUT IN tail VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=1u pre_layout=0
X4 tail BIAS VSS VSS sg13_lv_nmos ad=0.8p pd=4.4u as=0.8p ps=4.4u w=4u l=2u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=2p pd=12u as=2p ps=12u w=6u l=1u pre_layout=0
X6 VSS BIAS VSS VSS sg13_lv_nmos ad=0.7p pd=4u as=0.7p ps=4u w=4u l=2u pre_layout=0
X7 OUT BIAS VDD VDD sg13_lv_pmos ad=1.5p pd=8u as=1.5p ps=8u w=5u l=0.3u pre_layout=0
X8 IN net_4_2 VSS rppd l=18.125u w=0.5u b=0
Rfloat0 net_9_1 0 1e15
Cw0 OUT VSS 2.5f
Cw1 VSS OUT 1.5f
Cw2 IN tail 0.4f
Cw3 tail tail 1f
Cw4 OUT IN 120e-18
.ends pair
