.subckt bias ITRACK VDD VSS

* constant-gm core, cascoded so that both legs see the same vds
xmg1 NG NG VSS VSS sg13_lv_nmos w=6u l=1u ng=1 $ the input pair's l and current density, so gm tracks the pair's
xmgc1 NGC NGC NG VSS sg13_lv_nmos w=6u l=1u ng=1 $ diode that sets the cascode gate
xmg2 D2 NG NR VSS sg13_lv_nmos w=24u l=1u ng=4 $ four units of xmg1
xmgc2 PG NGC D2 VSS sg13_lv_nmos w=24u l=1u ng=4 $ holds xmg2's vds at xmg1's, a bare core moved 12 % over the supply range
xrg NR VSS VSS rppd w=1u l=28u $ 7.3 kohm, 8.4 uA at tt, gm of xmg1 near 1/r
xmp1 NGC PG VDD VDD sg13_lv_pmos w=12u l=2u ng=2 $ long l
xmp2 PG PG VDD VDD sg13_lv_pmos w=12u l=2u ng=2 $ long l
xmp3 ITRACK PG VDD VDD sg13_lv_pmos w=12u l=2u ng=2 $ into the amplifier's tracking diode

* start-up
* the core also holds at zero current, so xms3 draws current from pg into the diode stack while ng is low
xms1 SU VSS VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 $ weak pull-up, about 1 uA
xms2 SU NG VSS VSS sg13_lv_nmos w=6u l=1u ng=1 $ copies xmg1, outpulls xms1 once the core runs
xms3 PG SU NGC VSS sg13_lv_nmos w=1u l=1u ng=1 $ start-up device, off with su near vss

.ends bias
