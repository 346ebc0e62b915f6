.subckt modulator VINP VINN VREFP VREFN IBIAS CLK RST FORCE BIT CLKD OUTP OUTN VDD VSS

* clock buffer
xclock_buffer clkc CLK VDD VSS sg13g2_buf_4

* reset and force drivers
xreset_buffer rst_gate RST VDD VSS sg13g2_buf_2
xreset_inverter rstb_gate rst_gate VDD VSS sg13g2_inv_2
xforce_buffer force_drive FORCE VDD VSS sg13g2_buf_2

* loop
xintegrator VINP VINN dacp dacn OUTP OUTN OUTP OUTN rst_gate rstb_gate VREFP VREFN IBIAS VDD VSS integrator
xcomparator OUTP OUTN clkc decision decisionb VDD VSS comparator
xclkd clkc CLKD VDD VSS clkd_generator
xflipflop decision CLKD BIT bitb VDD VSS tspc_dff
xdac BIT force_drive VREFP VREFN dacp dacn VDD VSS feedback_dac

* wire loads
xw_clkc clkc VSS cparasitic c=15f
xw_clkd CLKD VSS cparasitic c=10f
xw_rst rst_gate VSS cparasitic c=10f
xw_rstb rstb_gate VSS cparasitic c=10f
xw_force force_drive VSS cparasitic c=5f
xw_dacp dacp VSS cparasitic c=10f
xw_dacn dacn VSS cparasitic c=10f
xw_bit BIT VSS cparasitic c=5f

.ends modulator
