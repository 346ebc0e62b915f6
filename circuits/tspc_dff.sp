.subckt tspc_dff D CLK Q QB VDD VSS

* data inverter
XMdn db D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum, D settles ns before CLK
XMdp db D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ minimum, D settles ns before CLK

* true core
XMa1 xa1 D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ input stage off the timing path
XMa2 xa CLK xa1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ input stage off the timing path
XMa3 xa D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input stage off the timing path
XMa4 ya CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge within half a period
XMa5 ya xa ya1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ wide, speeds the slow edge of Q
XMa6 ya1 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ wide, speeds the slow edge of Q
XMa7 za ya VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ wide, speeds the slow edge of Q
XMa8 za ya za1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ narrow, matches rise to fall delay
XMa9 za1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ narrow, matches rise to fall delay

* complement core
* QB comes from a second core on the inverted input rather than from an
* inverter after Q, so both dac sides switch on the same path from CLK.
XMb1 xb1 db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ as the true core
XMb2 xb CLK xb1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ as the true core
XMb3 xb db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ as the true core
XMb4 yb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ as the true core
XMb5 yb xb yb1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as the true core
XMb6 yb1 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as the true core
XMb7 zb yb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as the true core
XMb8 zb yb zb1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ as the true core
XMb9 zb1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ as the true core

* output inverters
XMqn Q za VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 15 fF dac driver load, equal edges
XMqp Q za VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ 15 fF dac driver load, equal edges
XMqbn QB zb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 15 fF dac driver load, equal edges
XMqbp QB zb VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 $ 15 fF dac driver load, equal edges

* wire loads
XCya ya VSS cparasitic c=1f
XCza za VSS cparasitic c=1f
XCyb yb VSS cparasitic c=1f
XCzb zb VSS cparasitic c=1f
XCq Q VSS cparasitic c=2f
XCqb QB VSS cparasitic c=2f

.ends tspc_dff
