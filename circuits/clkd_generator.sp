.subckt clkd_generator CLKC CLKD VDD VSS

* CLKD is a fixed delay of CLKC, so that the dac switches at the same point of every period whatever the overdrive.
* the comparator output settles by 1.0 ns at tt and 1.5 ns at ss_cold at 1 mV of overdrive, and the flip-flop needs
* its setup time and 0.3 ns more before CLKD: gates give the part of the delay that slows with the comparator's
* transistors, and an rc the part that holds at every transistor corner
xdelay_r CLKC delay_rc VSS rppd w=0.5u l=21.2u b=0     $ 11 kohm
xdelay_c delay_rc VSS cap_cmim w=8.2u l=8.2u           $ 100 ff, rc 1.1 ns
xdelay_1 delay_1 delay_rc VDD VSS sg13g2_dlygate4sd3_1 $ slows with the comparator's corner
xdelay_2 delay_2 delay_1 VDD VSS sg13g2_dlygate4sd3_1  $ slows with the comparator's corner
xdelay_buffer CLKD delay_2 VDD VSS sg13g2_buf_2        $ drives the flip-flop's clock and the controller

.ends clkd_generator
