modulator at mid-scale for a few cycles after reset, clock and feedback edges

.param clock_period=25n
.param clock_delay={clock_period / 2}
.param reset_cycles=2
.param forced_cycles=1
.param free_cycles=26
.param settle_cycles=2
.param release={clock_delay + reset_cycles * clock_period + 4n}
.param force_release={release + forced_cycles * clock_period}
.param stop_time={clock_delay + (reset_cycles + forced_cycles + free_cycles) * clock_period}
.include ../circuits/modulator.sp

* supply, references and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vground vss 0 0
vrefp refp_source 0 0.85
rrefp refp_source vrefp 10
vrefn refn_source 0 0.35
rrefn refn_source vrefn 10
ibias vdd ibias 10u
rbias vdd ibias 10meg

* sensor at mid-scale, 1 kohm per side, so that half the bits are ones and both edges recur
vsensorp sensorp 0 0.6
vsensorn sensorn 0 0.6
rsensorp sensorp vinp 1k
rsensorn sensorn vinn 1k

* clock from the host
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 50p 50p {clock_period / 2 - 50p} {clock_period})
rclock clock_source clk 50

* reset and force fall 4 ns after a clock edge, where the controller's registers on clkd would move them
vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release + 50p} 0)
rreset reset_source rst 50
vforce force_source 0 pwl(0 {vdd} {force_release} {vdd} {force_release + 50p} 0)
rforce force_source force 50

xmodulator vinp vinn vrefp vrefn ibias clk rst force bit clkd outp outn vdd vss modulator

* reset and force held at their driven levels while the operating point is solved, which failed at ss_cold without them
.ic v(rst)={vdd} v(force)={vdd} v(xmodulator.rst_gate)={vdd} v(xmodulator.rstb_gate)=0

.save v(xmodulator.clkc) v(clkd) v(bit) v(xmodulator.dacp) v(xmodulator.dacn)

.csparam stop_time={stop_time}
.csparam measure_from={force_release + settle_cycles * clock_period}

.control
set wr_singlescale
set wr_vecnames
tran 50p $&stop_time
wrdata model_modulator.txt v(xmodulator.clkc) v(clkd) v(bit) v(xmodulator.dacp) v(xmodulator.dacn)
echo "measure_from_s = $&measure_from"
.endc
.end
