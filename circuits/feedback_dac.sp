.subckt feedback_dac BIT FORCE VREFP VREFN DACP DACN VDD VSS

* one = bit or force
xnor_pa mid BIT VDD VDD sg13_lv_pmos w=2u l=0.13u     $ series pull-up, 4x for even edges
xnor_pb onen FORCE mid VDD sg13_lv_pmos w=2u l=0.13u     $ series pull-up
xnor_na onen BIT VSS VSS sg13_lv_nmos w=0.5u l=0.13u     $ minimum
xnor_nb onen FORCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ minimum

* switch drivers
xone_p one onen VDD VDD sg13_lv_pmos w=6u l=0.13u     $ 50 um of switch gate
xone_n one onen VSS VSS sg13_lv_nmos w=3u l=0.13u     $ even edges with the pmos
xzero_p zero one VDD VDD sg13_lv_pmos w=6u l=0.13u    $ same load as one
xzero_n zero one VSS VSS sg13_lv_nmos w=3u l=0.13u    $ same load as one

* dacp: vrefp for a zero, vrefn for a one
xp_refp_n DACP zero VREFP VSS sg13_lv_nmos w=2u l=0.13u    $ weak at 0.85 v, pmos carries it
xp_refp_p DACP one VREFP VDD sg13_lv_pmos w=28u l=0.13u ng=4    $ ron under 200 ohm at ss_cold
xp_refn_n DACP one VREFN VSS sg13_lv_nmos w=18u l=0.13u ng=4    $ ron under 200 ohm at ss_cold
xp_refn_p DACP zero VREFN VDD sg13_lv_pmos w=2u l=0.13u    $ weak at 0.35 v

* dacn: vrefn for a zero, vrefp for a one
xn_refn_n DACN zero VREFN VSS sg13_lv_nmos w=18u l=0.13u ng=4    $ as dacp
xn_refn_p DACN one VREFN VDD sg13_lv_pmos w=2u l=0.13u     $ as dacp
xn_refp_n DACN one VREFP VSS sg13_lv_nmos w=2u l=0.13u     $ as dacp
xn_refp_p DACN zero VREFP VDD sg13_lv_pmos w=28u l=0.13u ng=4    $ as dacp

.ends feedback_dac
