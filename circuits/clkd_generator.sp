.subckt clkd_generator CLKC DONE CLKD VDD VSS

* margin after the comparator's completion
* the sr latch settles one nand after DONE and the flip-flop needs its setup time, then 0.3 ns;
* an rc holds that fixed time at every transistor corner, spreading only with the passives
xmargin_r DONE margin_rc VSS rppd w=0.5u l=10.6u b=0    $ 5.5 kohm
xmargin_c margin_rc VSS cap_cmim w=8.2u l=8.2u          $ 100 ff, rc 0.55 ns
xmargin_buffer done_late margin_rc VDD VSS sg13g2_buf_1

* late backup from the comparator clock, for a decision that never completes
xbackup_r CLKC backup_rc VSS rppd w=0.5u l=53u b=0      $ 28 kohm
xbackup_c backup_rc VSS cap_cmim w=11.5u l=11.5u        $ 200 ff, 3.2 ns at low passives, past the slowest completion
xbackup_buffer backup_late backup_rc VDD VSS sg13g2_buf_1

* CLKD = done_late or (CLKC and backup_late); the backup term drops with CLKC, so CLKD falls once the comparator resets
xclkd CLKD CLKC backup_late done_late VDD VSS sg13g2_a21o_2

.ends clkd_generator
