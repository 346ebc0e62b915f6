.subckt comparator INP INN CLK Q QB VDD VSS

* clock inverter
XMcki clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the second tail only
XMckp clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ quick fall turns the latch on

* preamplifier
XMt1 tail1 CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ plain switch, the pair sets the current
XMinp fp INP tail1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ long l for vth at 0.6 V, 3.9 mV pair sigma
XMinn fn INN tail1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 $ long l for vth at 0.6 V, 3.9 mV pair sigma
XMpp fp CLK VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ weak, softens the kick at reset
XMpn fn CLK VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ weak, softens the kick at reset

* regenerative latch
XMt2 tail2 clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ strong, regeneration speed
XMlpp outp outn tail2 VDD sg13_lv_pmos w=2u l=0.26u ng=1 $ longer l for matching
XMlpn outn outp tail2 VDD sg13_lv_pmos w=2u l=0.26u ng=1 $ longer l for matching
XMlnp outp outn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum, offset barely reaches the input
XMlnn outn outp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ minimum, offset barely reaches the input
XMsp outp fp VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ holds the latch until fp and fn part
XMsn outn fn VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 $ holds the latch until fp and fn part

* set and reset inverters
XMsin setb outp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the latch
XMsip setb outp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on the latch
XMrin resetb outn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the latch
XMrip resetb outn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ light load on the latch

* nand output latch
XMqn1 Q setb qx VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the flip-flop input
XMqn2 qx QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the flip-flop input
XMqp1 Q setb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the flip-flop input
XMqp2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the flip-flop input
XMbn1 QB resetb qbx VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ mirror of the Q side
XMbn2 qbx Q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ mirror of the Q side
XMbp1 QB resetb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror of the Q side
XMbp2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ mirror of the Q side

.ends comparator
